# Layout generator for iv_bufsl_8

source magic/frame.tcl

set cell iv_bufsl_8
set output [generator_output $cell]

# Sizes kept equal to the schematic
#
# The header is MH0 (header_fingers of header_width at header_length) and
# MPS0 is one more finger of the same device at the west end of its run.
# The schematic's 120 um over 185 fingers is off the 5 nm grid, so each
# finger is drawn 0.65 um wide and the header comes out 0.2% wider, well
# inside the 1% that LVS allows.
set header_fingers 185
set header_width 0.65
set header_length 0.40
set output_fingers 8
set n_width 0.74
set p_width 1.12

# Capacitor MCD on vvdd
#
# The schematic's 48 um at 2 um is drawn as 120 fingers of 0.40 um. Between
# the VSS tap (TGO.a and TGO.b, 0.27 um each) and the NWell (NW.d1, 0.62 um)
# a thick-oxide NMOS has only 0.44 um of height, so its run is 286 um long
# and sets the cell width, well past the east end of the header.
set mcd_fingers 120
set mcd_width 0.40
set mcd_length 2.00

# Column pitches
#
# A thick-oxide finger is 0.40 um long, so its columns sit 0.78 um apart: a
# 0.16 um contact and 0.11 um (Cnt.f) to each gate.
set pitch 0.51
set hv_pitch [expr {0.16 + 2 * 0.11 + $header_length}]
set mcd_pitch [expr {0.16 + 2 * 0.11 + $mcd_length}]
set column0 0.40

# Diffusion edges
set n_bottom 0.48
set n_top [expr {$n_bottom + $n_width}]
set p_top 3.30
set p_bottom [expr {$p_top - $p_width}]
set hv_bottom 2.37
set hv_top [expr {$hv_bottom + $header_width}]
set mcd_bottom 0.70
set mcd_top [expr {$mcd_bottom + $mcd_width}]
set poly_bottom 0.30
set poly_top 3.48

# Middle band: gate bars, their contact rows and Metal2 tracks
set low_bar {1.33 1.63}
set high_bar {1.78 2.08}
set header_bar {1.75 2.05}
set low_cut 1.40
set high_cut 1.85
set header_cut 1.82
set x_bus {1.30 1.62}
set n1_line {1.85 2.01}
set sb_line {1.82 1.98}
set ng01_track 0.55
set sn_track {0.86 1.06}
set sn_high {2.02 2.22}
set sb_track 1.90
set vvdd_track {2.50 2.90}

# Stop on sizes that the row cannot take
#
# The header diffusion must stay NW.c1 (0.62 um) inside the NWell and its
# ThickGateOx TGO.b (0.27 um) clear of the VDD tap, which leaves 0.65 um.
if {$header_width > 0.65} {
    error "gen: header fingers of $header_width um do not fit under the VDD tap"
}
if {$header_length < 0.40} {
    error "gen: header length $header_length um is below Gat.a4 (0.40 um)"
}
if {$mcd_top > 1.13 + 1e-6} {
    error "gen: MCD fingers of $mcd_width um come within NW.d1 (0.62 um) of the NWell"
}
if {$mcd_length < 0.45} {
    error "gen: MCD length $mcd_length um is below Gat.a3 (0.45 um)"
}
if {$p_width > 1.12 || $n_width > 0.74} {
    error "gen: thin-oxide fingers of $p_width um (PMOS) or $n_width um (NMOS) leave no middle band"
}

# Find a thin-oxide column
proc nx {k} {
    global column0 pitch
    return [expr {$column0 + $k * $pitch}]
}

# Find a thick-oxide column
proc hx {i} {
    global h0 hv_pitch
    return [expr {$h0 + $i * $hv_pitch}]
}

# List contact rows that fit a diffusion from y0 to y1
proc cut_rows {y0 y1} {
    set rows {}
    for {set y [expr {$y0 + 0.07}]} {$y + 0.16 <= $y1 - 0.07 + 1e-6} {set y [expr {$y + 0.34}]} {
        lappend rows [grid $y]
    }
    return $rows
}

# Find a capacitor column
proc mx {j} {
    global m0 mcd_pitch
    return [expr {$m0 + $j * $mcd_pitch}]
}

# Draw a gate finger between column x and the next
proc gate {x y0 y1} {
    poly [expr {$x + 0.19}] $y0 [expr {$x + 0.32}] $y1
}

# Draw a thick-oxide gate finger between column x and the next
proc hv_gate {x y0 y1} {
    global header_length
    poly [expr {$x + 0.19}] $y0 [expr {$x + 0.19 + $header_length}] $y1
}

# Draw a poly bar over a gate row
proc bar {span x0 x1} {
    lassign $span y0 y1
    poly $x0 $y0 $x1 $y1
}

# Label an internal net on a box of its Metal1
proc net_label {name x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c m1
}

set n_cuts [cut_rows $n_bottom $n_top]
set p_cuts [cut_rows $p_bottom $p_top]
set hv_cuts [cut_rows $hv_bottom $hv_top]
set n_cut_top [expr {[lindex $n_cuts end] + 0.21}]
set p_cut_bottom [expr {[lindex $p_cuts 0] - 0.05}]
set p_cut_top [expr {[lindex $p_cuts end] + 0.21}]
set hv_cut_bottom [expr {[lindex $hv_cuts 0] - 0.05}]
set hv_cut_top [expr {[lindex $hv_cuts end] + 0.21}]
set vvdd_y [expr {([lindex $vvdd_track 0] + [lindex $vvdd_track 1]) / 2.0}]
set sn_y [expr {([lindex $sn_track 0] + [lindex $sn_track 1]) / 2.0}]

# Thin-oxide column plan
#
# Columns 0 to 12 hold the NAND's NMOS stack (sleep_n gates west, A gates
# east), 13 to 22 the output stage and MNP, 23 and 24 the MPS1/MNS1
# inverter. MPG0 and MPG1 sit over columns 5 to 9.
set out_first 13
set out_last [expr {$out_first + $output_fingers}]
set mnp_drain [expr {$out_last + 1}]
set inverter [expr {$mnp_drain + 1}]

# Place the thick-oxide run east of the inverter
#
# The ThickGateOx region reaches TGO.a (0.27 um) past the thick-oxide
# diffusion and keeps 0.34 um from the inverter's diffusion, which covers
# TGO.b (0.27 um) and TGO.d (0.34 um).
set h0 [grid [expr {[nx [expr {$inverter + 1}]] + 0.15 + 0.34 + 0.27 + 0.15}]]
set hv_columns [expr {$header_fingers + 2}]
set hv_last [expr {$hv_columns - 1}]
set tgo_right [expr {[hx $hv_last] + 0.15 + 0.27}]

# Place MCD east of MNS0
#
# Its ThickGateOx keeps TGO.b (0.27 um) from the MNS0 diffusion, which also
# leaves the MNS0 gate more than TGO.d (0.34 um) away.
set mns0_vss [expr {$h0 + $pitch}]
set m0 [grid [expr {$mns0_vss + 0.15 + 0.27 + 0.27 + 0.15}]]
set tgo_right [expr {max($tgo_right, [mx $mcd_fingers] + 0.15 + 0.27)}]

# Keep half of TGO.e (0.86 um) between the ThickGateOx and the east edge
set sites [expr {int(ceil(($tgo_right + 0.43) / $template(site_width)))}]

load $cell -silent
select top cell
erase *
set width [draw_frame $sites]

# Diffusions
paint_box ndiff [expr {[nx 0] - 0.15}] $n_bottom [expr {[nx 12] + 0.15}] $n_top
paint_box ndiff [expr {[nx $out_first] - 0.15}] $n_bottom [expr {[nx $mnp_drain] + 0.15}] $n_top
paint_box ndiff [expr {[nx $inverter] - 0.15}] $n_bottom [expr {[nx $inverter] + $pitch + 0.15}] $n_top
paint_box pdiff [expr {[nx 5] - 0.15}] $p_bottom [expr {[nx 9] + 0.15}] $p_top
paint_box pdiff [expr {[nx $out_first] - 0.15}] $p_bottom [expr {[nx $out_last] + 0.15}] $p_top
paint_box pdiff [expr {[nx $inverter] - 0.15}] $p_bottom [expr {[nx $inverter] + $pitch + 0.15}] $p_top

# NAND stack MNG1 and MNG0
#
# Columns 0 to 6 alternate ng01 and VSS under the sleep_n gates, 6 to 12
# alternate ng01 and n1 under the A gates. The gates of each half meet on a
# bar in the lower middle band.
for {set k 0} {$k < 12} {incr k} {
    gate [nx $k] $poly_bottom [lindex $low_bar 1]
}
bar $low_bar [expr {[nx 0] + 0.19}] [expr {[nx 5] + 0.32}]
bar $low_bar [expr {[nx 6] + 0.19}] [expr {[nx 11] + 0.32}]
foreach k {1 3 5} {
    column ndc [nx $k] $n_cuts $template(rail_vss_y1) $n_cut_top
}
foreach k {0 2 4 6 8 10 12} {
    column ndc [nx $k] $n_cuts [expr {$n_bottom + 0.02}] $n_cut_top
    via [nx $k] $ng01_track
}
foreach k {7 9 11} {
    column ndc [nx $k] $n_cuts [expr {$n_bottom + 0.02}] [lindex $n1_line 1]
}
line [list [expr {$ng01_track - 0.10}] [expr {$ng01_track + 0.10}]] [expr {[nx 0] - 0.145}] [expr {[nx 12] + 0.145}]

# Front-end PMOS MPG1 and MPG0
#
# vvdd, n1, vvdd, n1, vvdd over the last sleep_n gate and the first three A
# gates, which run on through the middle band.
foreach k {5 6 7 8} {
    gate [nx $k] $poly_bottom $poly_top
}
foreach k {5 7 9} {
    column pdc [nx $k] $p_cuts $p_cut_bottom $p_cut_top
    via [nx $k] $vvdd_y v
}
foreach k {6 8} {
    column pdc [nx $k] $p_cuts [lindex $n1_line 0] $p_cut_top
}

# Contact sleep_n and A on their bars
polycut [nx 2] $low_cut
m1 [expr {[nx 2] - 0.145}] [lindex $low_bar 0] [expr {[nx 2] + 0.145}] [expr {[lindex $low_bar 1] + 0.02}]
via [nx 2] [expr {$low_cut + 0.08}]
polycut [nx 10] $low_cut
set a_box [list [expr {[nx 10] - 0.13}] 1.30 [expr {[nx 10] + 0.13}] 1.66]

# Join the n1 drains and carry n1 east to the output stage
m1 [expr {[nx 6] - 0.08}] [lindex $n1_line 0] [expr {[nx $out_first] + 0.13}] [lindex $n1_line 1]

# Output stage MN1 and MP1, and the parking device MNP
#
# Shared gate fingers on a bar in the upper middle band, contacted over the
# first VSS column. Every X drain crosses to the bus in the lower band.
for {set k $out_first} {$k < $out_last} {incr k} {
    gate [nx $k] $poly_bottom $poly_top
}
bar $high_bar [expr {[nx $out_first] - 0.15}] [expr {[nx [expr {$out_last - 1}]] + 0.32}]
polycut [nx $out_first] $high_cut
for {set k $out_first} {$k <= $out_last} {incr k 2} {
    column ndc [nx $k] $n_cuts $template(rail_vss_y1) $n_cut_top
    column pdc [nx $k] $p_cuts $p_cut_bottom $p_cut_top
    via [nx $k] $vvdd_y v
}
for {set k [expr {$out_first + 1}]} {$k < $out_last} {incr k 2} {
    column ndc [nx $k] $n_cuts [expr {$n_bottom + 0.02}] [lindex $x_bus 1]
    column pdc [nx $k] $p_cuts [lindex $x_bus 0] $p_cut_top
}
column ndc [nx $mnp_drain] $n_cuts [expr {$n_bottom + 0.02}] [lindex $x_bus 1]
set x_box [list [expr {[nx [expr {$out_first + 1}]] - 0.08}] [lindex $x_bus 0] [expr {[nx $mnp_drain] + 0.08}] [lindex $x_bus 1]]
m1 {*}$x_box

# Take sleep_b to the MNP gate over the X bus
set mnp_pad [expr {[nx $out_last] + 0.255}]
gate [nx $out_last] $poly_bottom [expr {[lindex $header_bar 0] + 0.01}]
polycut $mnp_pad $header_cut

# Sleep inverter MPS1 and MNS1
#
# sleep_b, then VSS and VDD. The sleep_n gate is contacted east of the
# finger, over the rail columns, because the sleep_b column fills the west.
set inverter_rail [nx [expr {$inverter + 1}]]
gate [nx $inverter] $poly_bottom $poly_top
column ndc [nx $inverter] $n_cuts [expr {$n_bottom + 0.02}] $p_cut_top
foreach y $p_cuts {
    cut pdc [nx $inverter] $y
}
column ndc $inverter_rail $n_cuts $template(rail_vss_y1) $n_cut_top
column pdc $inverter_rail $p_cuts $p_cut_bottom $template(rail_vdd_y0)
bar $low_bar [expr {[nx $inverter] + 0.19}] [expr {$inverter_rail + 0.15}]
polycut $inverter_rail $low_cut
m1 [expr {$inverter_rail - 0.145}] 1.36 [expr {$inverter_rail + 0.20}] 1.64
via $inverter_rail [expr {$low_cut + 0.08}]
m2 [expr {$inverter_rail - 0.10}] [lindex $sn_track 0] [expr {$inverter_rail + 0.10}] [expr {$low_cut + 0.08}]

# Run sleep_b from MNP to the inverter and on to a via
set sb_west [expr {$inverter_rail + 0.45}]
m1 [expr {$mnp_pad - 0.13}] [lindex $sb_line 0] [expr {$sb_west + 0.145}] [lindex $sb_line 1]
via $sb_west $sb_track

# Thick-oxide run: MPS0, then the header MH0
#
# Columns: sleep_n, VDD, then vvdd and VDD by turns, so the run ends on vvdd.
# Every VDD column rises to the rail and every vvdd column drops a Via1 onto
# the vvdd line.
paint_box hvpdiff [expr {[hx 0] - 0.15}] $hv_bottom [expr {[hx $hv_last] + 0.15}] $hv_top
for {set i 1} {$i < $hv_last} {incr i} {
    hv_gate [hx $i] [lindex $header_bar 0] [expr {$hv_top + 0.18}]
}
for {set i 1} {$i <= $hv_last} {incr i} {
    if {$i % 2} {
        column hvpdc [hx $i] $hv_cuts $hv_cut_bottom $template(rail_vdd_y0)
    } else {
        column hvpdc [hx $i] $hv_cuts $hv_cut_bottom $hv_cut_top
        via [hx $i] $vvdd_y v
    }
}
line $vvdd_track [expr {[nx 5] - 0.105}] [expr {[hx $hv_last] + 0.105}]

# Strap the header gate bar on Metal1
#
# The bar takes a contact under every VDD column but the first, which is too
# close to the MPS0 gate.
bar $header_bar [expr {[hx 1] + 0.19}] [expr {[hx [expr {$hv_last - 1}]] + 0.19 + $header_length}]
for {set i 3} {$i < $hv_last} {incr i 2} {
    polycut [hx $i] $header_cut
}
m1 [expr {[hx 0] + 0.30}] [lindex $sb_line 0] [expr {[hx $hv_last] + 0.13}] [lindex $sb_line 1]
via [hx 3] $sb_track
line [list [expr {$sb_track - 0.10}] [expr {$sb_track + 0.10}]] [expr {$sb_west - 0.145}] [expr {[hx 3] + 0.145}]

# MPS0 and MNS0 on one SLEEP gate
#
# The thick-oxide finger widens down to a contact in the lower band and ends
# as the thin MNS0 finger over sleep_n and VSS. The sleep_n column joins both
# drains and drops onto the sleep_n line.
paint_box ndiff [expr {[hx 0] - 0.15}] $n_bottom [expr {$mns0_vss + 0.15}] $n_top
hv_gate [hx 0] [lindex $low_bar 0] [expr {$hv_top + 0.18}]
gate [hx 0] $poly_bottom [expr {[lindex $low_bar 0] + 0.07}]
polycut [expr {[hx 0] + 0.41}] $low_cut
set sleep_box [list [expr {[hx 0] + 0.28}] 1.30 [expr {[hx 0] + 0.58}] 1.62]
column ndc [hx 0] $n_cuts [expr {$n_bottom + 0.02}] $hv_cut_top
foreach y $hv_cuts {
    cut hvpdc [hx 0] $y
}
column ndc $mns0_vss $n_cuts $template(rail_vss_y1) $n_cut_top
via [hx 0] $sn_y

# Carry sleep_n over the NAND stack on a raised track
#
# The sleep_n line climbs from its contact to a track above the A pin and
# drops to the low track only east of the ng01 line. Run beside the ng01
# line, it coupled about 0.9 fF into ng01, which floats in sleep with A low,
# and pulled ng01 far enough below VSS to put MNG0 past 1.65 V at ss and
# -40 C. Run over the A pin, it left the router no access to A.
set sn_drop [expr {([nx $out_first] + [nx [expr {$out_first + 1}]]) / 2.0}]
m2 [expr {[nx 2] - 0.10}] [expr {$low_cut - 0.02}] [expr {[nx 2] + 0.10}] [lindex $sn_high 1]
line $sn_high [expr {[nx 2] - 0.10}] [expr {$sn_drop + 0.10}]
m2 [expr {$sn_drop - 0.10}] [lindex $sn_track 0] [expr {$sn_drop + 0.10}] [lindex $sn_high 1]
line $sn_track [expr {$sn_drop - 0.10}] [expr {[hx 0] + 0.145}]

# Capacitor MCD in the PWell half
#
# Every column is VSS and rises from the rail. The gates take contacts above
# the diffusion onto a Metal1 bar, which climbs to the vvdd line on Metal2 at
# every fourth gate. Its ThickGateOx lies within TGO.e of the header's, so
# Magic merges the two regions.
set mcd_cuts [cut_rows $mcd_bottom $mcd_top]
set mcd_cut_top [expr {[lindex $mcd_cuts end] + 0.21}]
set mcd_gate_cut [expr {$mcd_top + 0.14}]
set mcd_bar [list [expr {$mcd_gate_cut - 0.05}] [expr {$mcd_gate_cut + 0.21}]]
set mcd_bar_y [expr {$mcd_gate_cut + 0.08}]
paint_box hvndiff [expr {[mx 0] - 0.15}] $mcd_bottom [expr {[mx $mcd_fingers] + 0.15}] $mcd_top
for {set j 0} {$j <= $mcd_fingers} {incr j} {
    column hvndc [mx $j] $mcd_cuts $template(rail_vss_y1) $mcd_cut_top
}
for {set j 0} {$j < $mcd_fingers} {incr j} {
    set gate_left [expr {[mx $j] + 0.19}]
    set gate_middle [expr {$gate_left + $mcd_length / 2.0}]
    poly $gate_left [expr {$mcd_bottom - 0.18}] [expr {$gate_left + $mcd_length}] [expr {$mcd_gate_cut + 0.23}]
    foreach offset {-0.60 0 0.60} {
        cut pc [expr {$gate_middle + $offset}] $mcd_gate_cut
    }
}
m1 [expr {[mx 0] + 0.19}] [lindex $mcd_bar 0] [expr {[mx $mcd_fingers] - 0.19}] [lindex $mcd_bar 1]

# Strap the capacitor gates to vvdd
#
# The first gate gets no strap, because its Metal2 would meet the sleep_b
# line.
set strap_east [expr {[hx $hv_last] + 0.105}]
for {set j 1} {$j < $mcd_fingers} {incr j 4} {
    set x [expr {[mx $j] + 0.19 + $mcd_length / 2.0}]
    via $x $mcd_bar_y v
    m2 [expr {$x - 0.10}] $mcd_bar_y [expr {$x + 0.10}] [lindex $vvdd_track 0]
    set strap_east [expr {max($strap_east, $x + 0.10)}]
}
line $vvdd_track [expr {[hx $hv_last] - 0.105}] $strap_east

# Label the internal nets
net_label vvdd [expr {[hx 2] - 0.08}] [expr {$hv_cut_top - 0.10}] [expr {[hx 2] + 0.08}] $hv_cut_top
net_label n1 [expr {[nx 6] + 0.30}] [lindex $n1_line 0] [expr {[nx 6] + 0.40}] [lindex $n1_line 1]
net_label sleep_n [expr {[hx 0] - 0.08}] 1.70 [expr {[hx 0] + 0.08}] 1.80
net_label sleep_b [expr {[hx 4] - 0.10}] [lindex $sb_line 0] [expr {[hx 4] + 0.10}] [lindex $sb_line 1]
net_label ng01 [expr {[nx 0] - 0.08}] [expr {$n_cut_top - 0.10}] [expr {[nx 0] + 0.08}] $n_cut_top

# Pins
m1 {*}$a_box
m1 {*}$sleep_box
port_box X 1 output signal {*}$x_box m1
port_box A 2 input signal {*}$a_box m1

# Move the rails after SLEEP, in the order of the schematic
port VSS index 5
port VDD index 4
port_box SLEEP 3 input signal {*}$sleep_box m1

# Save with the pSD bands and a generator line
save_generated $cell $output $width
quit -noprompt
