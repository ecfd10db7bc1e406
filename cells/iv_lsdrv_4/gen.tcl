# Layout generator for iv_lsdrv_4

source magic/frame.tcl

set cell iv_lsdrv_4
set output [generator_output $cell]

# Row width and column pitch
set sites 194
set pitch 0.51

# Diffusion edges
set p_top 3.30
set p_bottom 2.30
set n_bottom 0.48
set n_tall 1.145
set n_short 0.98

# Metal1 tracks of the logic's middle band
set track(0) {0.945 1.105}
set track(1) {1.285 1.445}
set track(2) {1.65 1.81}
set track(3) {2.015 2.175}
set track(4) {2.355 2.515}

# Metal2 lines of internal nets
#
# The ou4 and od4 lines run the length of the cell but stay 0.21 um off the
# rails, so that the block's power vias on the rails find no Metal2 in their way.
set ou4_line {3.15 3.35}
set od4_line {0.495 0.695}
set od3_line {0.925 1.125}
set md01_line {2.74 2.94}
set of1_low {1.63 1.83}
set of1_high {2.33 2.53}

# Find column j of a device group that starts at x0
proc column_at {x0 j} {
    global pitch
    return [expr {$x0 + $j * $pitch}]
}

# Draw a row of gate fingers from column 0 of a group
proc finger_row {x0 count y0 y1} {
    for {set j 0} {$j < $count} {incr j} {
        finger [column_at $x0 $j] $y0 $y1
    }
}

# Draw a Metal1 track segment
proc track {t x0 x1} {
    global track
    lassign $track($t) y0 y1
    m1 $x0 $y0 $x1 $y1
}

# Find a column of the logic
proc lx {k} {
    return [column_at 0.40 $k]
}

load $cell -silent
select top cell
erase *
set width [draw_frame $sites]

# Logic
#
# Columns 0 to 30 hold, west to east, MU4/MU5, MD7/MU7, MD5/MD4, the of1 half
# of the NAND and NOR (MU3, MD1, MD3, MU1) and their A half (MU2, MD0, MU0,
# MD2) with MU8, MD8, XIM1 and XIM2. Every gate east of column 19 is A, so A
# runs as one poly bar from there into the gates of MU12 and MD12, and the
# middle band's Metal1 is free for the other nets.

# Draw the diffusion strips
paint_box pdiff [expr {[lx 0] - 0.15}] $p_bottom [expr {[lx 12] + 0.15}] $p_top
paint_box pdiff [expr {[lx 13] - 0.15}] $p_bottom [expr {[lx 17] + 0.15}] $p_top
paint_box pdiff [expr {[lx 18] - 0.15}] $p_bottom [expr {[lx 30] + 0.15}] $p_top
paint_box ndiff [expr {[lx 0] - 0.15}] $n_bottom [expr {[lx 3] + 0.15}] $n_tall
paint_box ndiff [expr {[lx 4] - 0.15}] $n_bottom [expr {[lx 7] + 0.15}] $n_tall
paint_box ndiff [expr {[lx 8] - 0.15}] $n_bottom [expr {[lx 11] + 0.15}] $n_tall
paint_box ndiff [expr {[lx 14] - 0.15}] $n_bottom [lx 16] $n_short
paint_box ndiff [expr {[lx 16] - 0.04}] $n_bottom [expr {[lx 22] + 0.15}] $n_tall
paint_box ndiff [expr {[lx 23] - 0.15}] $n_bottom [expr {[lx 31] + 0.15}] $n_short

# Draw the gate fingers, the cut ones only up to their own bar
foreach k {0 1 2 8 9 10 14 15 16 18 19 20 21 23 24 25 26 27 28 29} {
    finger [lx $k] 0.30 3.48
}
foreach k {3 11 13 22} {
    finger [lx $k] 1.58 3.48
}
foreach k {4 5 6} {
    finger [lx $k] 1.93 3.48
    finger [lx $k] 0.30 1.515
}
finger [lx 7] 1.93 3.48
finger [lx 17] 0.30 1.88
finger [lx 30] 0.30 1.88

# Join the gates of ou3, od2, ou2, od3 and of1 with bars
poly [expr {[lx 0] + 0.19}] 1.58 [expr {[lx 3] + 0.32}] 1.88
poly [expr {[lx 4] + 0.19}] 1.93 [expr {[lx 7] + 0.32}] 2.23
poly [expr {[lx 4] + 0.19}] 1.215 [expr {[lx 6] + 0.32}] 1.515
poly [expr {[lx 8] + 0.19}] 1.58 [expr {[lx 11] + 0.32}] 1.88
poly [expr {[lx 10] - 0.19}] 1.215 [expr {[lx 10] + 0.19}] 2.23
poly [expr {[lx 13] + 0.19}] 1.58 [expr {[lx 18] + 0.32}] 1.88

# Contact the bars
polycut [lx 3] 1.65
polycut [lx 6] 2.00
polycut [lx 6] 1.285
polycut [lx 10] 2.00
polycut [lx 10] 1.285
polycut [lx 16] 1.65

# Tie the sources to the rails
foreach k {0 4 8 12 18 20 24 26 28} {
    column pdc [lx $k] {2.73 3.07} 2.68 3.56
}
foreach k {2 6 10 22 30} {
    column pdc [lx $k] {3.07} 3.02 3.56
}
foreach k {0 2 4 6 8 10 14 16 18 23 25 27 29 31} {
    column ndc [lx $k] {0.55} 0.0 0.76
}

# Draw the PMOS drains
foreach k {5 9} {
    column pdc [lx $k] {2.39 2.73 3.07} 2.355 3.28
}
foreach k {1 3 7 11 21 23 29} {
    column pdc [lx $k] {2.73 3.07} 2.355 3.28
}
foreach k {13 15 17} {
    column pdc [lx $k] {2.73 3.07} 2.68 3.34
}
foreach k {14 16} {
    column pdc [lx $k] {2.39 2.73} 2.015 2.96
}
column pdc [lx 19] {2.39 2.73 3.07} 1.285 3.28
column pdc [lx 25] {2.73 3.07} 2.68 3.355
column pdc [lx 27] {2.39 2.73 3.07} 2.015 3.28

# Draw the NMOS drains
foreach k {1 3 5 7 9 11 15 17 30} {
    column ndc [lx $k] {0.55} 0.50 1.105
}
column ndc [lx 19] {0.55} 0.44 1.105
column ndc [lx 20] {0.915} 0.865 1.445
column ndc [lx 21] {0.55} 0.44 0.76
column ndc [lx 22] {0.55 0.89} 0.50 1.445
column ndc [lx 24] {0.55} 0.50 1.17
column ndc [lx 26] {0.55} 0.45 0.90 0.105
column ndc [lx 28] {0.55} 0.50 2.175

# Join the drains of ou2, od4, od2, ou4, md01 and mu01
set m 0.08
track 4 [expr {[lx 1] - $m}] [expr {[lx 3] + $m}]
track 0 [expr {[lx 1] - $m}] [expr {[lx 3] + $m}]
track 4 [expr {[lx 5] - 0.145}] [expr {[lx 7] + $m}]
track 0 [expr {[lx 5] - $m}] [expr {[lx 7] + 0.145}]
track 4 [expr {[lx 9] - 0.145}] [expr {[lx 11] + $m}]
track 0 [expr {[lx 9] - 0.145}] [expr {[lx 11] + $m}]
track 4 [expr {[lx 21] - $m}] [expr {[lx 23] + $m}]
track 0 [expr {[lx 17] - $m}] [expr {[lx 19] + $m}]
m1 [expr {[lx 13] - $m}] 3.14 [expr {[lx 17] + $m}] 3.34
m1 [expr {[lx 19] - $m}] 0.44 [expr {[lx 21] + $m}] 0.60

# Route ou2 to the gates of MU7
m1 [expr {[lx 2] - $m}] [lindex $track(0) 0] [expr {[lx 2] + $m}] [lindex $track(4) 1]
track 1 [expr {[lx 2] - $m}] [lx 6]

# Route ou3 to the gates of MU4 and MU5
track 2 [lx 3] [expr {[lx 14] + $m}]
m1 [expr {[lx 14] - $m}] [lindex $track(1) 0] [expr {[lx 14] + $m}] [lindex $track(2) 1]
track 1 [expr {[lx 14] - $m}] [expr {[lx 22] + $m}]

# Route od2 to the gates of MD7
via [lx 9] 1.025
via [lx 9] 2.435
m2 [expr {[lx 9] - 0.10}] 0.925 [expr {[lx 9] + 0.10}] 2.535
m1 [expr {[lx 9] - 0.145}] [lindex $track(3) 0] [expr {[lx 9] + $m}] [lindex $track(4) 1]
track 3 [lx 6] [expr {[lx 9] + $m}]

# Route od3 to MD5 and MD4, whose gate joins its PMOS and NMOS halves
track 3 [lx 10] [expr {[lx 16] + $m}]
track 1 [lx 10] [expr {[lx 12] + $m}]
m1 [expr {[lx 12] - $m}] [lindex $track(0) 0] [expr {[lx 12] + $m}] [lindex $track(1) 1]
track 0 [expr {[lx 12] - $m}] [expr {[lx 15] + $m}]
via [lx 13] 1.025
via [lx 24] 1.025
line $od3_line [expr {[lx 13] - 0.145}] [expr {[lx 24] + 0.145}]

# Join md01 of MD1 and MD0 over MU3 and MU2
via [lx 17] 2.84
via [lx 21] 2.84
line $md01_line [expr {[lx 17] - 0.145}] [expr {[lx 21] + 0.145}]

# Take ou4 and od4 to their lines
via [lx 7] 1.025
via [lx 5] 2.435
via [lx 25] 3.25
via [lx 26] 0.595 v
m2 [expr {[lx 7] - 0.10}] 0.925 [expr {[lx 7] + 0.10}] [lindex $ou4_line 1]
m2 [expr {[lx 5] - 0.10}] [lindex $od4_line 0] [expr {[lx 5] + 0.10}] 2.535

# Bring of1 to the gate bar of the NAND and NOR
track 2 [expr {[lx 16] - 0.30}] [expr {[lx 16] + 0.30}]
via [lx 16] 1.73

# Start ou1 and od1 toward MU11 and MD11
track 3 [expr {[lx 27] - $m}] [expr {[lx 28] + $m}]
track 4 [expr {[lx 29] - $m}] [expr {[lx 29] + $m}]
track 0 [expr {[lx 30] - $m}] [expr {[lx 30] + $m}]

# Bias devices MU12 and MD12
set gate0 [expr {[lx 31] + 0.22}]
set gate1 [expr {$gate0 + 10.0}]
set l7 [expr {$gate1 + 0.22}]

# Draw both 0.15 um channels between the logic's last columns and MU11, MD11
paint_box pdiff [expr {[lx 30] + 0.15}] 3.15 [expr {$l7 - 0.15}] $p_top
paint_box ndiff [expr {[lx 31] + 0.15}] $n_bottom [expr {$l7 - 0.15}] 0.63
poly $gate0 2.97 $gate1 3.48
poly $gate0 0.30 $gate1 0.81
poly $gate0 0.30 [expr {$gate0 + 0.20}] 3.48

# Run the A bar from the first A gate to the bias gates
poly [expr {[lx 19] + 0.19}] 1.58 [expr {$gate0 + 0.20}] 1.88

# Contact A and draw its pin, no taller than 0.3 um beside ou1's track
set a_x [expr {$gate0 + 0.10}]
polycut $a_x 1.65
set a_box [list [expr {$a_x - 0.13}] 1.535 [expr {$a_x + 1.07}] 1.835]
m1 {*}$a_box

# Contact the gate bars of MU11 (ou1) and MD11 (od1)
set ou1_x [expr {$l7 - 1.30}]
set od1_x [expr {$l7 - 0.75}]
polycut $ou1_x 2.00
polycut $od1_x 1.37
track 3 [expr {[lx 28] - $m}] $ou1_x
track 4 [expr {[lx 29] - $m}] [expr {$od1_x + $m}]
track 0 [expr {[lx 30] - $m}] [expr {$od1_x + $m}]
m1 [expr {$od1_x - $m}] [lindex $track(0) 0] [expr {$od1_x + $m}] [lindex $track(4) 1]

# Clamp switches MU11 and MD11
paint_box pdiff [expr {$l7 - 0.15}] 2.10 [expr {[column_at $l7 25] + 0.15}] $p_top
paint_box ndiff [expr {$l7 - 0.15}] $n_bottom [expr {[column_at $l7 19] + 0.15}] 1.27
finger_row $l7 25 1.83 3.48
finger_row $l7 19 0.30 1.53
poly [expr {$ou1_x - 0.15}] 1.83 [expr {[column_at $l7 24] + 0.32}] 2.01
poly [expr {$od1_x - 0.15}] 1.35 [expr {[column_at $l7 18] + 0.32}] 1.53

# Collect ou4 of MU11 on a bus under the VDD rail
for {set j 0} {$j <= 25} {incr j} {
    if {$j % 2 == 0} {
        column pdc [column_at $l7 $j] {2.17 2.51} 2.12 2.72
    } else {
        column pdc [column_at $l7 $j] {2.73 3.07} 2.68 3.34
    }
}
m1 [expr {[column_at $l7 1] - $m}] 3.14 [expr {[column_at $l7 25] + $m}] 3.34
via [column_at $l7 13] 3.25

# Collect od4 of MD11 on a bus over the VSS rail
for {set j 0} {$j <= 19} {incr j} {
    if {$j % 2 == 0} {
        column ndc [column_at $l7 $j] {1.00} 0.95 1.21
    } else {
        column ndc [column_at $l7 $j] {0.55} 0.45 0.76
    }
}
m1 [expr {[column_at $l7 1] - $m}] 0.45 [expr {[column_at $l7 19] + $m}] 0.76
via [column_at $l7 9] 0.595 v

# Feedback inverter XIF1, its gates contacted under the X plate
set c0 [expr {[column_at $l7 25] + $pitch}]
proc cx {k} {
    global c0
    return [column_at $c0 $k]
}
paint_box pdiff [expr {[cx 0] - 0.15}] $p_bottom [cx 4] $p_top
paint_box ndiff [expr {[cx 0] - 0.15}] $n_bottom [expr {[cx 3] + 0.15}] $n_tall
foreach k {0 1 2} {
    finger [cx $k] 0.30 3.48
}
finger [cx 3] 1.50 3.48
poly [expr {[cx 0] + 0.19}] 1.50 [expr {[cx 3] + 0.32}] 1.80
polycut [cx 2] 1.57
foreach k {0 2} {
    column pdc [cx $k] {2.73 3.07} 2.68 3.56
    column ndc [cx $k] {0.55} 0.0 0.76
}
column pdc [cx 4] {3.07} 3.02 3.56
foreach k {1 3} {
    column pdc [cx $k] {2.73 3.07} 2.63 3.28
    column ndc [cx $k] {0.55 0.89} 0.50 1.11
    via [cx $k] 2.78 v
    via [cx $k] 1.005
    m2 [expr {[cx $k] - 0.10}] 0.905 [expr {[cx $k] + 0.10}] 2.925
}

# Carry of1 back to the NAND and NOR, over the X plate and then through the A half
line $of1_high [expr {[lx 31] - 0.10}] [expr {[cx 3] + 0.10}]
m2 [expr {[lx 31] - 0.10}] [lindex $of1_low 0] [expr {[lx 31] + 0.10}] [lindex $of1_high 1]
line $of1_low [expr {[lx 16] - 0.145}] [expr {[lx 31] + 0.10}]

# Output devices MU10 and MD10
set l8 [cx 4]
paint_box pdiff [expr {$l8 - 0.04}] 2.09 [expr {[column_at $l8 99] + 0.15}] $p_top
paint_box ndiff [expr {$l8 - 0.15}] $n_bottom [expr {[column_at $l8 75] + 0.15}] 1.28
finger_row $l8 99 1.83 3.48
finger_row $l8 75 0.30 1.53
poly [expr {$l8 + 0.19}] 1.83 [expr {[column_at $l8 98] + 0.32}] 2.01
poly [expr {$l8 + 0.19}] 1.35 [expr {[column_at $l8 74] + 0.32}] 1.53

# Draw the drain columns wide and the source columns narrow
for {set j 1} {$j <= 99} {incr j} {
    if {$j % 2 == 1} {
        column pdc [column_at $l8 $j] {2.16 2.50 2.84} 2.11 3.05 0.21
    } else {
        column pdc [column_at $l8 $j] {3.07} 3.02 3.56
    }
}
for {set j 0} {$j <= 75} {incr j} {
    if {$j % 2 == 1} {
        column ndc [column_at $l8 $j] {0.55 0.89} 0.50 1.10 0.21
    } else {
        column ndc [column_at $l8 $j] {0.55} 0.0 0.76
    }
}

# Collect X on one Metal1 plate through MU11, MD11, XIF1, MU10 and MD10
#
# X carries C dV f = 5 pF x 0.6 V x 500 MHz = 1.5 mA each way on average. A
# schematic run at ff, 1.32 V, -40 C with 100 ps input edges gives 1.5 mA each
# way, 25 mA peak and 7.1 mA RMS (tt, 1.2 V: 1.44 mA, 16 mA, 5.6 mA). The
# SG13G2 Process Specification (section 2.15, 11 years at 105 C) allows 1 mA/um
# of Metal1, 0.3 mA a contact and 0.4 mA a Via1, and gives no peak limit. The
# plate is 1.8 um tall, at least 1.1 um beside a feed hole or through XIF1, and
# the strap under the X label has no holes, so with X landed there each half of
# MU10 and MD10 sends at most 0.9 mA through at least 1.1 um. The 150 PMOS and
# 76 NMOS drain contacts keep even the peak at or under 0.33 mA a contact. The
# block must land X on the strap with at least four Via1.
m1 [expr {$od1_x + 0.35}] 0.98 [expr {[cx 0] + 0.18}] 2.46
m1 [expr {[cx 0] + 0.18}] 1.29 [expr {[cx 3] + 0.33}] 2.45
m1 [expr {[cx 3] + 0.33}] 0.98 [expr {[column_at $l8 99] + 0.21}] 2.80

# Feed the output gate bars from their lines through holes in the plate
set ou4_feeds {4 16 28 52 64 76 88}
set od4_feeds {10 22 34 56 68}
foreach j $ou4_feeds {
    set x [column_at $l8 $j]
    box [grid [expr {$x - 0.35}]]um 1.51um [grid [expr {$x + 0.35}]]um 2.21um
    erase m1
    polycut $x 1.78
    m1 [expr {$x - 0.15}] 1.71 [expr {$x + 0.15}] 2.01
    via $x 1.86 v
    m2 [expr {$x - 0.10}] 1.86 [expr {$x + 0.10}] [lindex $ou4_line 1]
}
foreach j $od4_feeds {
    set x [column_at $l8 $j]
    box [grid [expr {$x - 0.35}]]um 1.15um [grid [expr {$x + 0.35}]]um 1.85um
    erase m1
    polycut $x 1.42
    m1 [expr {$x - 0.15}] 1.35 [expr {$x + 0.15}] 1.65
    via $x 1.50 v
    m2 [expr {$x - 0.10}] [lindex $od4_line 0] [expr {$x + 0.10}] 1.50
}
line $ou4_line [expr {[lx 7] - 0.10}] [expr {[column_at $l8 [lindex $ou4_feeds end]] + 0.10}]
line $od4_line [expr {[lx 5] - 0.10}] [expr {[column_at $l8 [lindex $od4_feeds end]] + 0.10}]

# Label the pins, X on the strap
port_box A 2 input signal {*}$a_box m1
port_box X 1 output signal [column_at $l8 41] 0.98 [column_at $l8 45] 2.80 m1

# Save with the pSD bands and a generator line
save_generated $cell $output $width
quit -noprompt
