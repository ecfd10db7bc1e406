# Layout generator for iv_buf_24
#
# Run from the project root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/iv_buf_24/gen.tcl
# It writes cells/iv_buf_24/iv_buf_24.mag (or the path in $env(LAYOUT_OUT)).

source magic/frame.tcl

set cell iv_buf_24
set output [generator_output $cell]

# Finger counts and column pitch
set first_fingers 8
set second_fingers 22
set sites 34
set pitch 0.51
set column0 0.40

# Device heights
set n_bottom 0.48
set n_top 1.29
set p_bottom 2.08
set p_top 3.30
set poly_bottom 0.30
set poly_top 3.48

# Contact rows
set n_cuts {0.55 0.89}
set p_drain_cuts {2.15 2.49 2.83}
set p_source_cuts {2.39 2.73 3.07}
set gate_cut 1.62

# Middle band
set bar_bottom 1.52
set bar_top 1.88
set n_bus {1.28 1.44}
set p_bus {1.96 2.16}

proc column_x {k} {
    global column0 pitch
    return [expr {$column0 + $k * $pitch}]
}

# Paint a column of diffusion contacts and return its top and bottom
proc contact_column {type x cuts} {
    foreach y $cuts {
        paint_box $type [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}]
    }
    return [list [lindex $cuts 0] [expr {[lindex $cuts end] + 0.16}]]
}

load $cell -silent
select top cell
erase *

set width [draw_frame $sites]
set columns [expr {$first_fingers + $second_fingers}]
set left [expr {[column_x 0] - 0.15}]
set right [expr {[column_x $columns] + 0.15}]

# Draw both diffusion strips
paint_box ndiff $left $n_bottom $right $n_top
paint_box pdiff $left $p_bottom $right $p_top

# Draw the gate fingers
for {set k 0} {$k < $columns} {incr k} {
    set x [column_x $k]
    paint_box poly [expr {$x + 0.19}] $poly_bottom [expr {$x + 0.32}] $poly_top
}

# Join each stage's gates with a poly bar
set stage_one_right [expr {[column_x [expr {$first_fingers - 1}]] + 0.32}]
set stage_two_left [expr {[column_x $first_fingers] + 0.19}]
set stage_two_right [expr {[column_x [expr {$columns - 1}]] + 0.32}]
paint_box poly [expr {[column_x 0] - 0.15}] $bar_bottom $stage_one_right $bar_top
paint_box poly $stage_two_left $bar_bottom $stage_two_right $bar_top

# Contact the input on the first stage's bar
set x [column_x 0]
paint_box pc [expr {$x - 0.08}] $gate_cut [expr {$x + 0.08}] [expr {$gate_cut + 0.16}]
paint_box m1 0.20 1.52 [expr {$x + 0.13}] 1.85
port_box A 2 input signal 0.20 1.52 [expr {$x + 0.13}] 1.85 m1

# Contact the second stage's bar at every column
for {set k [expr {$first_fingers + 1}]} {$k < $columns} {incr k} {
    set x [column_x $k]
    paint_box pc [expr {$x - 0.08}] $gate_cut [expr {$x + 0.08}] [expr {$gate_cut + 0.16}]
}

# Tie the sources to the rails
for {set k 0} {$k <= $columns} {incr k 2} {
    set x [column_x $k]
    lassign [contact_column ndc $x $n_cuts] bottom top
    paint_box m1 [expr {$x - 0.08}] $template(rail_vss_y1) [expr {$x + 0.08}] [expr {$top + 0.05}]
    lassign [contact_column pdc $x $p_source_cuts] bottom top
    paint_box m1 [expr {$x - 0.08}] [expr {$bottom - 0.05}] [expr {$x + 0.08}] $template(rail_vdd_y0)
}

# Strap the first stage's drains through the middle band
for {set k 1} {$k < $first_fingers} {incr k 2} {
    set x [column_x $k]
    lassign [contact_column ndc $x $n_cuts] n_low n_high
    lassign [contact_column pdc $x $p_drain_cuts] p_low p_high
    paint_box m1 [expr {$x - 0.08}] [expr {$n_low - 0.05}] [expr {$x + 0.08}] [expr {$p_high + 0.05}]
}

# Run the inner net from the first stage's drains to the second stage's bar
paint_box m1 [expr {[column_x 1] - 0.08}] $gate_cut [expr {[column_x [expr {$columns - 1}]] + 0.13}] [expr {$gate_cut + 0.16}]

# Collect the output drains on one bus per diffusion
set bus_left [expr {[column_x [expr {$first_fingers + 1}]] - 0.08}]
set strap_left [expr {[column_x $columns] + 0.26}]
set strap_right [expr {$strap_left + 0.26}]
for {set k [expr {$first_fingers + 1}]} {$k < $columns} {incr k 2} {
    set x [column_x $k]
    lassign [contact_column ndc $x $n_cuts] n_low n_high
    paint_box m1 [expr {$x - 0.08}] [expr {$n_low - 0.05}] [expr {$x + 0.08}] [lindex $n_bus 1]
    lassign [contact_column pdc $x $p_drain_cuts] p_low p_high
    paint_box m1 [expr {$x - 0.08}] [lindex $p_bus 0] [expr {$x + 0.08}] [expr {$p_high + 0.05}]
}
paint_box m1 $bus_left [lindex $n_bus 0] $strap_right [lindex $n_bus 1]
paint_box m1 $bus_left [lindex $p_bus 0] $strap_right [lindex $p_bus 1]

# Join the two buses past the last source
paint_box m1 $strap_left [lindex $n_bus 0] $strap_right [lindex $p_bus 1]
port_box X 1 output signal $strap_left [lindex $n_bus 0] $strap_right [lindex $p_bus 1] m1

# Save with the pSD bands and a generator line
save_generated $cell $output $width
quit -noprompt
