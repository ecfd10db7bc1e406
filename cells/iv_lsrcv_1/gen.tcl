# Layout generator for iv_lsrcv_1

source magic/frame.tcl

set cell iv_lsrcv_1
set output [generator_output $cell]

# Size of Cb, kept equal to the MCB line of the schematic
set cb_fingers 3
set cb_width 1.80

# Column pitches
#
# A Cb finger is 0.30 um long, so its columns sit 0.68 um apart: a 0.16 um
# contact (Cnt.a) and 0.11 um to each gate (Cnt.f).
set pitch 0.51
set cb_pitch 0.68

# Diffusion edges
set p_top 3.30
set p_bottom 2.30
set n_bottom 0.48

# Poly bars of the middle band and Metal2 lines
set upper_bar {1.83 2.13}
set xio_bar {1.70 2.00}
set out_line {2.50 2.70}
set nb_line {0.455 0.655}

# Find a column of Cb
proc cx {j} {
    global cb_pitch
    return [expr {0.40 + $j * $cb_pitch}]
}

# Find a column of the logic east of Cb
proc lx {k} {
    global pitch base
    return [expr {$base + $k * $pitch}]
}

# Draw a poly bar in the upper middle band
proc upper_bar {x0 x1} {
    global upper_bar
    poly $x0 [lindex $upper_bar 0] $x1 [lindex $upper_bar 1]
}

# Label an internal net on a box of its Metal1
proc net_label {name x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c m1
}

# Stop on a Cb finger that would push the Cb bar into the MU0 bar
if {$cb_width / $cb_fingers > 0.80} {
    error "gen: Cb fingers of [expr {$cb_width / $cb_fingers}] um are wider than 0.80 um"
}

set cb_end [cx $cb_fingers]
set cb_top [grid [expr {$n_bottom + $cb_width / $cb_fingers}]]
set base [expr {$cb_end + $pitch}]

# Place X 0.78 um east of nb, so that the out pad fits between their straps
set x_column [expr {[lx 10] + 0.78}]
set east_column [expr {$x_column + $pitch}]
set sites [expr {int(ceil(($east_column + 0.40) / $template(site_width)))}]

load $cell -silent
select top cell
erase *
set width [draw_frame $sites]

# Coupling device Cb
#
# Every Cb column is nb and meets the bus over the VSS rail. The gates meet on
# a bar that reaches east over the last column to the n1 contact, so n1 drops
# straight down from the MU0/MU1 column.
paint_box ndiff [expr {[cx 0] - 0.15}] $n_bottom [expr {$cb_end + 0.15}] $cb_top
for {set j 0} {$j < $cb_fingers} {incr j} {
    poly [expr {[cx $j] + 0.19}] 0.30 [expr {[cx $j] + 0.49}] [expr {$cb_top + 0.37}]
}
poly [expr {[cx 0] + 0.19}] [expr {$cb_top + 0.07}] [expr {$cb_end + 0.15}] [expr {$cb_top + 0.37}]
for {set j 0} {$j <= $cb_fingers} {incr j} {
    cut ndc [cx $j] 0.55
}
m1 [expr {[cx 0] - 0.08}] 0.45 [expr {$cb_end + 0.08}] 0.76
polycut $cb_end [expr {$cb_top + 0.14}]

# Boost switches MU0 and MU1
#
# VDD, MU0, n1, MU1, n2 over the east end of Cb. The n2 column stands over
# the first column of M5.
set mu0_vdd [expr {$cb_end - $pitch}]
paint_box pdiff [expr {$mu0_vdd - 0.15}] $p_bottom [expr {$base + 0.15}] $p_top
foreach x [list $mu0_vdd $cb_end] {
    finger $x [lindex $upper_bar 0] 3.48
}
column pdc $mu0_vdd {2.39 2.73 3.07} 2.34 3.56
column pdc $cb_end {2.39 2.73 3.07} [expr {$cb_top + 0.14}] 3.28
column pdc $base {2.39 2.73 3.07} 0.95 3.28

# Bring the MU0 gate (nb) west to a pad over a Cb column
set nb_pad [cx [expr {$cb_fingers - 1}]]
upper_bar [expr {$nb_pad - 0.15}] [expr {$mu0_vdd + 0.32}]
polycut $nb_pad [expr {[lindex $upper_bar 0] + 0.07}]
m1 [expr {$nb_pad - 0.08}] 0.45 [expr {$nb_pad + 0.08}] [expr {[lindex $upper_bar 0] + 0.23}]

# Pass device M5
#
# Columns 0 to 5: n2, A, n2, A, n2, A. The A columns meet on a bus over the
# VSS rail and the n2 columns on a bus over the fingers. The gates meet on a
# bar that a strap ties up to the VDD rail across MU8.
paint_box ndiff [expr {[lx 0] - 0.15}] $n_bottom [expr {[lx 5] + 0.15}] 1.28
foreach k {0 1 2 3 4} {
    finger [lx $k] 0.30 1.65
}
poly [expr {[lx 0] + 0.19}] 1.35 [expr {[lx 4] + 0.32}] 1.65
foreach k {1 3} {
    column ndc [lx $k] {0.55} 0.45 0.76
}
column ndc [lx 5] {0.55 0.89} 0.45 1.59
foreach k {0 2 4} {
    column ndc [lx $k] {1.00} 0.95 1.21
}
m1 [expr {[lx 1] - 0.08}] 0.46 [expr {[lx 5] + 0.08}] 0.76
m1 [expr {[lx 0] - 0.08}] 0.95 [expr {[lx 4] + 0.08}] 1.21
set tie_x [expr {$base + 1.27}]
polycut $tie_x 1.42
m1 [expr {$tie_x - 0.08}] 1.42 [expr {$tie_x + 0.08}] 3.56

# Keeper MU8
#
# A 0.15 um strip under the VDD rail from the n2 column east, its 2 um gate
# 0.07 um (Gat.d) clear of the wide diffusion at both ends.
set keeper_vdd [expr {$base + 2.44}]
paint_box pdiff [expr {$base + 0.15}] 3.15 [expr {$keeper_vdd - 0.15}] $p_top
paint_box pdiff [expr {$keeper_vdd - 0.15}] 3.00 [expr {$keeper_vdd + 0.15}] $p_top
poly [expr {$base + 0.22}] 2.97 [expr {$base + 2.22}] 3.48
column pdc $keeper_vdd {3.07} 3.02 3.56

# Join the gates of MU1 and MU8 (out) under the n2 column
set out_pad [expr {$base + 0.47}]
poly [expr {$out_pad - 0.15}] [lindex $upper_bar 0] [expr {$out_pad + 0.15}] 2.97
upper_bar [expr {$cb_end + 0.19}] [expr {$out_pad + 0.15}]
polycut $out_pad [expr {[lindex $upper_bar 0] + 0.07}]

# Input stage and XIB
#
# Columns 6 to 9 hold MD3 (out, VSS, out, VSS) and columns 7 to 10 MU4 and
# MPXIB (VDD, out, VDD, nb). MU4 takes n2 through a bar that runs west under
# the Metal1 to a pad over the last n2 column of M5.
paint_box ndiff [expr {[lx 6] - 0.15}] $n_bottom [expr {[lx 9] + 0.04}] 1.145
paint_box ndiff [lx 9] $n_bottom [expr {[lx 10] + 0.15}] 0.98
paint_box pdiff [expr {[lx 7] - 0.15}] $p_bottom [expr {[lx 10] + 0.15}] $p_top
foreach k {6 7 8} {
    finger [lx $k] 0.30 1.515
}
poly [expr {[lx 6] - 0.15}] 1.215 [expr {[lx 8] + 0.32}] 1.515
foreach k {7 8} {
    finger [lx $k] [lindex $upper_bar 0] 3.48
}
upper_bar [expr {[lx 4] - 0.15}] [expr {[lx 8] + 0.32}]
polycut [lx 4] [expr {[lindex $upper_bar 0] + 0.07}]
m1 [expr {[lx 4] - 0.08}] 0.95 [expr {[lx 4] + 0.08}] [expr {[lindex $upper_bar 0] + 0.23}]
finger [lx 9] 0.30 3.48

# Contact the MD3 bar (A) west of its fingers and draw the A pin to M5
polycut [lx 6] 1.29
set a_box [list [expr {[lx 5] - 0.18}] 1.29 [expr {[lx 6] + 0.13}] 1.59]
m1 {*}$a_box

# Tie the sources to the rails
foreach k {7 9} {
    column ndc [lx $k] {0.55} 0.0 0.76
    column pdc [lx $k] {2.39 2.73 3.07} 2.34 3.56
}

# Join the out drains, strapped up at column 8
foreach k {6 8} {
    column ndc [lx $k] {0.55 0.89} 0.50 1.105
}
m1 [expr {[lx 6] - 0.08}] 0.945 [expr {[lx 8] + 0.08}] 1.105
column pdc [lx 8] {2.39 2.73 3.07} 0.50 3.28

# Strap nb of MNXIB and MPXIB
column ndc [lx 10] {0.55} 0.45 1.0
column pdc [lx 10] {2.39 2.73 3.07} 0.45 3.28

# Output inverter XIO
#
# X, then the shared VSS and VDD column. The XIB and XIO gates meet on a bar
# that passes under the nb and X straps to the out pad between them.
paint_box ndiff [expr {$x_column - 0.15}] $n_bottom [expr {$east_column + 0.15}] 1.22
paint_box pdiff [expr {$x_column - 0.15}] 2.18 [expr {$east_column + 0.15}] $p_top
finger $x_column 0.30 3.48
poly [expr {[lx 9] + 0.19}] [lindex $xio_bar 0] [expr {$x_column + 0.32}] [lindex $xio_bar 1]
set xio_pad [expr {([lx 10] + $x_column) / 2.0}]
polycut $xio_pad [expr {[lindex $xio_bar 0] + 0.07}]
column ndc $x_column {0.55 0.89} 0.50 3.28
column pdc $x_column {2.39 2.73 3.07} 0.50 3.28
column ndc $east_column {0.55} 0.0 0.76
column pdc $east_column {2.39 2.73 3.07} 2.34 3.56

# Metal2 routes
#
# Inner lines stay 0.21 um off the rails, so that the block's power vias on
# the rails find no Metal2 in their way. A Via1 that lands on a lone gate pad
# gets Metal1 0.29 um by at least 0.32 um, to reach the 0.09 um2 minimum area
# (M1.d). Both lines keep clear of the n1 and n2 Metal1.

# Route out from the MU1/MU8 pad over MU8 to the drains and the XIB/XIO pad
set pad_y [expr {[lindex $upper_bar 0] + 0.15}]
m1 [expr {$out_pad - 0.145}] 1.80 [expr {$out_pad + 0.145}] 2.12
via $out_pad $pad_y
m2 [expr {$out_pad - 0.10}] $pad_y [expr {$out_pad + 0.10}] [lindex $out_line 1]
via [lx 8] 2.60 v
set xio_y [expr {[lindex $xio_bar 0] + 0.15}]
m1 [expr {$xio_pad - 0.105}] [expr {$xio_y - 0.22}] [expr {$xio_pad + 0.105}] [expr {$xio_y + 0.22}]
via $xio_pad $xio_y v
m2 [expr {$xio_pad - 0.10}] $xio_y [expr {$xio_pad + 0.10}] [lindex $out_line 1]
line $out_line [expr {$out_pad - 0.10}] [expr {$xio_pad + 0.10}]

# Route nb from its strap to the Cb bus
via [cx 2] 0.555
via [lx 10] 0.555
line $nb_line [expr {[cx 2] - 0.145}] [expr {[lx 10] + 0.145}]

# Label the internal nets
net_label n1 [expr {$cb_end - 0.08}] 1.70 [expr {$cb_end + 0.08}] 1.80
net_label n2 [expr {$base - 0.08}] 1.70 [expr {$base + 0.08}] 1.80
net_label out [expr {[lx 8] - 0.08}] 1.60 [expr {[lx 8] + 0.08}] 1.70
net_label nb [expr {[lx 10] - 0.08}] 1.50 [expr {[lx 10] + 0.08}] 1.60

# Pins
set x_box [list [expr {$x_column - 0.08}] 1.00 [expr {$east_column + 0.08}] 1.30]
m1 {*}$x_box
port_box A 2 input signal {*}$a_box m1
port_box X 1 output signal {*}$x_box m1

# Save with the pSD bands and a generator line
save_generated $cell $output $width
quit -noprompt
