# Layout generator for iv_lsrcv_1

source magic/frame.tcl

set cell iv_lsrcv_1
set output [generator_output $cell]

# Row width and column pitches
#
# A Cb finger is 0.30 um long, so its columns sit 0.68 um apart: a 0.16 um
# contact (Cnt.a) and 0.11 um to each gate (Cnt.f).
set sites 43
set pitch 0.51
set cb_pitch 0.68
set cb_fingers 17

# Diffusion edges
set p_top 3.30
set n_bottom 0.48

# Metal2 lines of internal nets, each 0.21 um (Mn.b) from the next
set out_line {1.36 1.56}
set nb_line {1.77 1.97}
set n3_line {2.18 2.38}
set n2_line {2.59 2.79}

# Find a column of the logic
proc lx {k} {
    global pitch
    return [expr {0.40 + $k * $pitch}]
}

# Find a column of Cb
proc cx {j} {
    global cb_pitch
    return [expr {[lx 13] + $j * $cb_pitch}]
}

load $cell -silent
select top cell
erase *
set width [draw_frame $sites]

# Pass device M5
#
# Columns 0 to 5 hold M5 with its gates on VDD. The A columns (1, 3, 5) meet on
# a bus over the VSS rail and the n2 columns (0, 2, 4) on a track over the
# fingers. No PMOS sits above M5, so its gates run up to a bar under the VDD
# rail.
paint_box ndiff [expr {[lx 0] - 0.15}] $n_bottom [expr {[lx 5] + 0.15}] 1.28
foreach k {0 1 2 3 4} {
    finger [lx $k] 0.30 2.56
}
poly [expr {[lx 0] + 0.19}] 2.26 [expr {[lx 4] + 0.32}] 2.56
polycut [lx 2] 2.33
m1 [expr {[lx 2] - 0.08}] 2.33 [expr {[lx 2] + 0.08}] 3.56
foreach k {1 3} {
    column ndc [lx $k] {0.55} 0.45 0.76
}
column ndc [lx 5] {0.55 0.89} 0.45 1.58
foreach k {0 2 4} {
    column ndc [lx $k] {1.00} 0.95 1.21
}

# Keep the buses at most 0.30 um tall, because a wider line needs 0.22 um to the track above (M1.e)
m1 [expr {[lx 1] - 0.08}] 0.46 [expr {[lx 5] + 0.08}] 0.76
m1 [expr {[lx 0] - 0.08}] 0.95 [expr {[lx 4] + 0.08}] 1.21

# Input stage and XIN0
#
# Columns 6 to 10 hold MD3 and MU4 (out), then MD6 and MU7 (n3). The gates of
# MD3 (A) and MU4 (n2) are split in the middle band.
paint_box ndiff [expr {[lx 6] - 0.15}] $n_bottom [expr {[lx 9] + 0.04}] 1.145
paint_box ndiff [lx 9] $n_bottom [expr {[lx 10] + 0.15}] 0.98
paint_box pdiff [expr {[lx 6] - 0.15}] 2.30 [expr {[lx 8] + 0.15}] $p_top
paint_box pdiff [expr {[lx 9] - 0.15}] 2.30 [expr {[lx 10] + 0.15}] $p_top
foreach k {6 7} {
    finger [lx $k] 0.30 1.515
    finger [lx $k] 1.86 3.48
}
finger [lx 8] 0.30 1.515
finger [lx 9] 0.30 3.48

# Contact the A bar left of the fingers, its cut 0.14 um from the M5 diffusion (Cnt.e)
set a_x 3.26
poly 3.24 1.215 [expr {[lx 8] + 0.32}] 1.515
polycut $a_x 1.42
m1 [lx 5] 1.42 [expr {$a_x + 0.13}] 1.58

# Contact the MU4 bar (n2) and the XIN0 gate (nb)
poly [expr {[lx 6] + 0.19}] 1.86 [expr {[lx 7] + 0.32}] 2.16
polycut [lx 7] 1.93
poly [expr {[lx 9] - 0.15}] 1.70 [expr {[lx 9] + 0.32}] 2.00
polycut [lx 9] 1.77

# Tie the sources to the rails
foreach k {7 9} {
    column ndc [lx $k] {0.55} 0.0 0.76
}
column pdc [lx 7] {3.07} 3.02 3.56
column pdc [lx 9] {2.73 3.07} 2.68 3.56

# Join the out drains, strapped through the middle band at column 8
foreach k {6 8} {
    column ndc [lx $k] {0.55 0.89} 0.50 1.11
    column pdc [lx $k] {2.39 2.73 3.07} 2.34 3.28
}
m1 [expr {[lx 6] - 0.08}] 0.95 [expr {[lx 8] + 0.08}] 1.11
m1 [expr {[lx 6] - 0.08}] 2.355 [expr {[lx 8] + 0.08}] 2.515
m1 [expr {[lx 8] - 0.08}] 1.11 [expr {[lx 8] + 0.08}] 2.355

# Strap n3 from MD6 to MU7
column ndc [lx 10] {0.55} 0.50 0.76
column pdc [lx 10] {2.39 2.73 3.07} 0.50 3.28

# Output stage XIO and XIB, Cb
#
# Column 11 is X, 12 the shared sources, 13 nb, where the 17 Cb fingers start.
# Cb's columns meet on a bus over the VSS rail and its gates on a bar above.
set cb_last [cx $cb_fingers]
paint_box ndiff [expr {[lx 11] - 0.15}] $n_bottom [expr {[lx 12] + 0.04}] 1.22
paint_box ndiff [lx 12] $n_bottom [lx 13] 0.98
paint_box ndiff [expr {[lx 13] - 0.04}] $n_bottom [expr {$cb_last + 0.15}] 1.245
paint_box pdiff [expr {[lx 11] - 0.15}] 2.18 [expr {[lx 12] + 0.04}] $p_top
paint_box pdiff [lx 12] 2.30 [expr {[lx 13] + 0.15}] $p_top
foreach k {11 12} {
    finger [lx $k] 0.30 3.48
}
poly [expr {[lx 11] + 0.19}] 1.29 [expr {[lx 12] + 0.32}] 1.59
polycut [lx 12] 1.36
column ndc [lx 12] {0.55} 0.0 0.76
column pdc [lx 12] {2.73 3.07} 2.68 3.56
column ndc [lx 11] {0.55 0.89} 0.50 1.15
column pdc [lx 11] {2.39 2.73 3.07} 0.50 3.28
column ndc [lx 13] {0.55} 0.45 0.76
column pdc [lx 13] {2.39 2.73 3.07} 0.45 3.28

# Draw Cb, 0.30 um gates on 0.68 um columns
for {set j 0} {$j < $cb_fingers} {incr j} {
    poly [expr {[cx $j] + 0.19}] 0.30 [expr {[cx $j] + 0.49}] 1.615
}
poly [expr {[cx 0] + 0.19}] 1.315 [expr {[cx [expr {$cb_fingers - 1}]] + 0.49}] 1.615
for {set j 1} {$j <= $cb_fingers} {incr j} {
    cut ndc [cx $j] 0.55
}
m1 [expr {[cx 0] - 0.08}] 0.46 [expr {$cb_last + 0.08}] 0.76

# Keeper and boost switches
#
# MU8, MU1 and MU0 sit over the east end of Cb as one strip: VDD, MU8, n2,
# MU1, n1, MU0, vddl. MU8 is a 0.15 um strip under the rail, its 2 um gate
# 0.07 um (Gat.d) clear of the wide diffusion at both ends.
set p3 18.50
set p2 [expr {$p3 - $pitch}]
set p1 [expr {$p2 - $pitch}]
set p0 [expr {$p1 - 2.44}]
paint_box pdiff [expr {$p0 - 0.15}] 3.00 [expr {$p0 + 0.15}] $p_top
paint_box pdiff [expr {$p0 + 0.15}] 3.15 [expr {$p1 - 0.15}] $p_top
paint_box pdiff [expr {$p1 - 0.15}] 2.30 [expr {$p3 + 0.15}] $p_top
poly [expr {$p0 + 0.22}] 2.97 [expr {$p0 + 2.22}] 3.48
column pdc $p0 {3.07} 3.02 3.56
foreach x [list $p1 $p2 $p3] {
    column pdc $x {2.39 2.73 3.07} 2.34 3.28
}

# Bring the gates of MU1 (n3) and MU0 (nb) down to pads over the Cb bar
foreach x [list $p1 $p2] {
    set gate [expr {$x + 0.255}]
    finger $x 1.80 3.48
    polycut $gate 1.87
}
m1 [expr {$p1 + 0.11}] 1.79 [expr {$p1 + 0.40}] 2.11

# Bring the MU8 gate (out) down to a pad
set keeper_x [expr {$p0 + 0.61}]
poly [expr {$keeper_x - 0.15}] 1.80 [expr {$keeper_x + 0.15}] 2.97
polycut $keeper_x 1.87
m1 [expr {$keeper_x - 0.13}] 1.595 [expr {$keeper_x + 0.13}] 2.03

# Feed nb from the Cb bus to the MU0 pad
set mu0_x [expr {$p2 + 0.255}]
m1 [expr {$cb_last - 0.08}] 0.45 [expr {$cb_last + 0.08}] 1.61
m1 [expr {$mu0_x - 0.13}] 1.45 [expr {$cb_last + 0.08}] 1.61
m1 [expr {$mu0_x - 0.13}] 1.45 [expr {$mu0_x + 0.13}] 2.03

# Join n2 of MU8 and MU1 to the Cb bar
set bar_x [expr {$p1 - 0.70}]
polycut $bar_x 1.385
m1 [expr {$bar_x - 0.08}] 1.385 [expr {$bar_x + 0.08}] 2.50
m1 [expr {$bar_x - 0.08}] 2.34 $p1 2.50
m1 [expr {$p1 - 0.145}] 2.34 $p1 2.795

# Diode M2 at the east end
#
# VDD, vddl, VDD. Both gates meet on a bar that the east VDD strap contacts.
set m0 [expr {$cb_last + $pitch}]
set m1x [expr {$m0 + $pitch}]
set m2x [expr {$m1x + $pitch}]
paint_box ndiff [expr {$m0 - 0.15}] $n_bottom [expr {$m2x + 0.15}] 0.98
foreach x [list $m0 $m1x] {
    finger $x 0.30 1.35
}
poly [expr {$m0 + 0.19}] 1.05 [expr {$m2x + 0.15}] 1.35
polycut $m2x 1.12
column ndc $m0 {0.55} 0.50 3.56
column ndc $m2x {0.55} 0.50 3.56
column ndc $m1x {0.55} 0.50 1.895

# Metal2 routes
#
# Inner lines stay 0.21 um off the rails, so that the block's power vias on
# the rails find no Metal2 in their way. A Via1 that lands on a lone gate pad
# gets Metal1 0.29 um by at least 0.32 um, to reach the 0.09 um2 minimum area
# (M1.d).

# Route n2 from M5 over the MU4 bar to MU1
via [lx 2] 1.08
via [lx 7] 2.01
m1 [expr {[lx 7] - 0.145}] 1.79 [expr {[lx 7] + 0.145}] 2.115
via $p1 [expr {([lindex $n2_line 0] + [lindex $n2_line 1]) / 2.0}]
m2 [expr {[lx 2] - 0.10}] 0.98 [expr {[lx 2] + 0.10}] [lindex $n2_line 1]
m2 [expr {[lx 7] - 0.10}] 1.91 [expr {[lx 7] + 0.10}] [lindex $n2_line 1]
line $n2_line [expr {[lx 2] - 0.10}] [expr {$p1 + 0.145}]

# Route out from the drains to XIO, XIB and MU8
via [lx 8] 1.46
via [lx 12] 1.46
m1 [expr {[lx 12] - 0.145}] 1.33 [expr {[lx 12] + 0.145}] 1.66
via $keeper_x 1.70
line $out_line [expr {[lx 8] - 0.145}] [expr {$keeper_x + 0.145}]
m2 [expr {$keeper_x - 0.145}] [lindex $out_line 0] [expr {$keeper_x + 0.145}] 1.70

# Route nb from its strap to the XIN0 gate
via [lx 9] 1.87
m1 [expr {[lx 9] - 0.145}] 1.70 [expr {[lx 9] + 0.145}] 2.02
via [lx 13] 1.87
line $nb_line [expr {[lx 9] - 0.145}] [expr {[lx 13] + 0.145}]

# Route n3 from its strap to the MU1 pad
set mu1_x [expr {$p1 + 0.255}]
via [lx 10] 2.28
via $mu1_x 1.95
line $n3_line [expr {[lx 10] - 0.145}] [expr {$mu1_x + 0.145}]
m2 [expr {$mu1_x - 0.145}] 1.95 [expr {$mu1_x + 0.145}] [lindex $n3_line 1]

# Route vddl from M2 to MU0
via $p3 2.69
via $m1x 1.75 v
m2 [expr {$p3 - 0.145}] 2.59 [expr {$m1x + 0.10}] 2.79
m2 [expr {$m1x - 0.10}] 1.75 [expr {$m1x + 0.10}] 2.79

# Pins
#
# The inner Metal2 lines pass 0.21 um clear of a Via1 on A at x 3.36 um and on
# the X tab at x 6.24 um or 6.30 um, so the router reaches both pins on either
# Metal2 track pitch (0.48 um in the kit's LEF, 0.42 um in the flow's tracks).
set a_box {2.77 1.36 3.60 1.66}
m1 {*}$a_box
set x_box [list [expr {[lx 11] - 0.25}] 0.94 [expr {[lx 13] - 0.26}] 1.15]
m1 {*}$x_box
port_box A 2 input signal {*}$a_box m1
port_box X 1 output signal {*}$x_box m1

# Save with the pSD bands and a generator line
save_generated $cell $output $width
quit -noprompt
