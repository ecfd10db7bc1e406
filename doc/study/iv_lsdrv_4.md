# iv_lsdrv_4 sizing study

iv_lsdrv_4 is a low-swing driver (X = A) rebuilt for SG13G2 from the mj-driver of the thesis
*Contributions to the CMOS design of drivers and logic-level restorers in high-performance systems
and interconnects* (chapter 3, sections 3.2 and 3.3, table 3.1). Just after each input edge a
boosted output device pulls X hard towards the far rail. Once X has crossed the threshold of a
feedback inverter, the same device is wired as a diode and holds X, so X stays near the NMOS
threshold when low and about one PMOS threshold below VDD when high. The load is then charged by the
swing rather than by VDD.

The figure of the thesis is not part of its text, so the wiring follows the prose of section 3.3.
XIM1 and XIM2 give ou1 and od1, both not A, and XIF1 gives of1, which is not X. The up path forms
ou3 = nand(A, of1) and ou2 = not ou3, and the down path od3 = nor(A, of1) and od2 = not od3. ou2 is
high, and od2 low, only from the input edge until X has crossed the threshold of XIF1. For that time
MU7 or MD7 pulls the gate of MU10 or MD10 to the far rail, and afterwards MU11 (gate ou1) or MD11
(gate od1) joins that gate to X, which makes the output device diode-connected. MU8 and MD8 take
their gate from A, because the prose leaves it open and that gate must turn off MU10 and MD10 for
the half-cycle in which the other pair holds X.

MU10 has 120 um of PMOS in 99 fingers and MD10 60 um of NMOS in 75 fingers, which keeps every finger
within the finger widths of the row (1.22 um PMOS, 0.81 um NMOS). The clamp switches are MU11
(30 um) and MD11 (15 um). MU7 (2 um) is kept narrow against MU11, and MD7 (4 um) against MD11. While
the boost is on, the clamp switch then holds the output gate close to X once X is near its level, so
the output device turns itself off at the clamp level and X does not overshoot it. Every wide device
keeps its fingers in the schematic, because a single-finger clamp switch restores the output gate
too slowly and X then overshoots.

MU12 and MD12 (0.15 um by 10.0 um) are not in the thesis. They feed the clamp that holds X with a
small bias current, so that a line that idles keeps its level, because a bare 4 um diode discharges
1 pF to 0.12 V in 35 us. That current flows at rest and is most of the cell's static current.

## Test bench

Each corner is one ngspice run, tt at 25 C, ss at 125 C and ff at -40 C with the models mos_tt,
mos_ss and mos_ff. A run holds a bench for every supply (1.2 V, 1.0 V and 0.8 V) and load (1 pF and
5 pF). In each bench one source, a 500 MHz square wave with 100 ps edges, drives iv_lsdrv_4 and the
kit's sg13g2_buf_16, each through its own sg13g2_inv_4, and each cell has its own supply, so its
energy holds only its own current. iv_lsdrv_4 is simulated twice in the same run. The rows named
iv_lsdrv_4 are the netlist that sign-off extracts with rc parasitics from its layout, and the rows
named iv_lsdrv_4_schematic are its CDL, with each transistor turned into an instance of the kit's
model subcircuit. sg13g2_buf_16 and the drivers are the netlists that sign-off extracts with rc
parasitics from the kit's layout, so the kit buffer and the extracted iv_lsdrv_4 both carry the
resistance and capacitance of their wiring.

A run lasts 10 cycles, and the last two are measured. X is sampled at the start of each source edge,
which ends a half-cycle. The low level is the higher of the two low samples and the high level the
lower of the two high samples, so the swing is the least of the two cycles. A delay runs from A
crossing 50% of VDD to X crossing the middle of its own levels (for sg13g2_buf_16, 50% of VDD), and
the longer of the two cycles is given. Energy per cycle is VDD times the cell's supply current
integrated over the two cycles, halved. The load's share is CL x VDD x Vswing for iv_lsdrv_4 and CL
x VDD^2 for sg13g2_buf_16, and the internal energy is the energy less that share. Static current is
the supply current at the DC operating point with A held low or high.

A figure that needs a swing reads "no swing" where the levels of X do not lie on both sides of its
threshold, or where X swings less than 50 mV. For sg13g2_buf_16 the load's share and the internal
energy read "partial swing" where X stops more than 1% of VDD short of a rail, because CL x VDD^2
would then overstate the share.

## Results

### tt, 25 C

| VDD (V) | CL (pF) | cell | low (V) | high (V) | swing (V) | rise (ps) | fall (ps) | energy (pJ) | load share (pJ) | internal (pJ) |
|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.2 | 1 | iv_lsdrv_4_schematic | 0.292 | 0.905 | 0.612 | 230.9 | 168.8 | 1.469 | 0.735 | 0.734 |
| 1.2 | 1 | iv_lsdrv_4 | 0.317 | 0.874 | 0.557 | 243.0 | 205.6 | 1.509 | 0.668 | 0.841 |
| 1.2 | 1 | sg13g2_buf_16 | 0.000 | 1.197 | 1.197 | 234.6 | 205.9 | 1.577 | 1.440 | 0.137 |
| 1.2 | 5 | iv_lsdrv_4_schematic | 0.332 | 0.891 | 0.559 | 316.0 | 239.2 | 4.128 | 3.355 | 0.773 |
| 1.2 | 5 | iv_lsdrv_4 | 0.335 | 0.875 | 0.540 | 330.2 | 285.4 | 4.131 | 3.238 | 0.892 |
| 1.2 | 5 | sg13g2_buf_16 | 0.170 | 0.688 | 0.518 | 760.3 | 244.1 | 3.859 | partial swing | partial swing |
| 1.0 | 1 | iv_lsdrv_4_schematic | 0.225 | 0.762 | 0.536 | 377.9 | 272.9 | 1.064 | 0.536 | 0.528 |
| 1.0 | 1 | iv_lsdrv_4 | 0.246 | 0.729 | 0.482 | 397.3 | 331.5 | 1.093 | 0.482 | 0.611 |
| 1.0 | 1 | sg13g2_buf_16 | 0.002 | 0.978 | 0.976 | 341.9 | 302.2 | 1.087 | partial swing | partial swing |
| 1.0 | 5 | iv_lsdrv_4_schematic | 0.249 | 0.767 | 0.518 | 509.9 | 382.5 | 3.129 | 2.590 | 0.539 |
| 1.0 | 5 | iv_lsdrv_4 | 0.249 | 0.756 | 0.506 | 534.6 | 454.3 | 3.145 | 2.532 | 0.612 |
| 1.0 | 5 | sg13g2_buf_16 | 0.212 | 0.484 | no swing | no swing | no swing | 1.881 | no swing | no swing |
| 0.8 | 1 | iv_lsdrv_4_schematic | 0.130 | 0.494 | 0.364 | 689.6 | 645.4 | 0.756 | 0.291 | 0.465 |
| 0.8 | 1 | iv_lsdrv_4 | 0.298 | 0.490 | 0.192 | 753.9 | 774.4 | 0.852 | 0.153 | 0.699 |
| 0.8 | 1 | sg13g2_buf_16 | 0.124 | 0.594 | 0.469 | 590.3 | 490.7 | 0.569 | partial swing | partial swing |
| 0.8 | 5 | iv_lsdrv_4_schematic | 0.535 | 0.207 | no swing | no swing | no swing | 0.950 | no swing | no swing |
| 0.8 | 5 | iv_lsdrv_4 | 0.660 | 0.364 | no swing | no swing | no swing | 1.144 | no swing | no swing |
| 0.8 | 5 | sg13g2_buf_16 | 0.343 | 0.412 | 0.070 | 796.1 | 539.5 | 0.611 | partial swing | partial swing |

### ss, 125 C

| VDD (V) | CL (pF) | cell | low (V) | high (V) | swing (V) | rise (ps) | fall (ps) | energy (pJ) | load share (pJ) | internal (pJ) |
|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.2 | 1 | iv_lsdrv_4_schematic | 0.297 | 0.902 | 0.605 | 290.4 | 207.0 | 1.431 | 0.726 | 0.705 |
| 1.2 | 1 | iv_lsdrv_4 | 0.320 | 0.873 | 0.553 | 307.1 | 253.4 | 1.488 | 0.664 | 0.825 |
| 1.2 | 1 | sg13g2_buf_16 | 0.001 | 1.184 | 1.183 | 298.6 | 270.2 | 1.568 | partial swing | partial swing |
| 1.2 | 5 | iv_lsdrv_4_schematic | 0.344 | 0.882 | 0.539 | 397.0 | 296.8 | 3.977 | 3.231 | 0.745 |
| 1.2 | 5 | iv_lsdrv_4 | 0.342 | 0.868 | 0.526 | 416.6 | 355.0 | 4.033 | 3.155 | 0.878 |
| 1.2 | 5 | sg13g2_buf_16 | 0.244 | 0.626 | 0.382 | 849.8 | 213.7 | 3.030 | partial swing | partial swing |
| 1.0 | 1 | iv_lsdrv_4_schematic | 0.231 | 0.763 | 0.532 | 463.9 | 328.2 | 1.035 | 0.532 | 0.504 |
| 1.0 | 1 | iv_lsdrv_4 | 0.251 | 0.742 | 0.492 | 493.8 | 400.4 | 1.075 | 0.492 | 0.583 |
| 1.0 | 1 | sg13g2_buf_16 | 0.019 | 0.920 | 0.901 | 429.8 | 374.3 | 1.051 | partial swing | partial swing |
| 1.0 | 5 | iv_lsdrv_4_schematic | 0.259 | 0.734 | 0.474 | 615.4 | 476.2 | 3.025 | 2.372 | 0.652 |
| 1.0 | 5 | iv_lsdrv_4 | 0.261 | 0.700 | 0.439 | 640.0 | 580.9 | 3.126 | 2.197 | 0.929 |
| 1.0 | 5 | sg13g2_buf_16 | 0.275 | 0.466 | no swing | no swing | no swing | 1.462 | no swing | no swing |
| 0.8 | 1 | iv_lsdrv_4_schematic | 0.314 | 0.397 | 0.083 | 765.4 | 792.5 | 0.796 | 0.067 | 0.729 |
| 0.8 | 1 | iv_lsdrv_4 | 0.476 | 0.395 | no swing | no swing | no swing | 1.287 | no swing | no swing |
| 0.8 | 1 | sg13g2_buf_16 | 0.178 | 0.510 | 0.331 | 674.7 | 501.7 | 0.474 | partial swing | partial swing |
| 0.8 | 5 | iv_lsdrv_4_schematic | 0.627 | 0.368 | no swing | no swing | no swing | 0.934 | no swing | no swing |
| 0.8 | 5 | iv_lsdrv_4 | 0.447 | 0.235 | no swing | no swing | no swing | 0.657 | no swing | no swing |
| 0.8 | 5 | sg13g2_buf_16 | 0.384 | 0.424 | no swing | no swing | no swing | 0.476 | no swing | no swing |

### ff, -40 C

| VDD (V) | CL (pF) | cell | low (V) | high (V) | swing (V) | rise (ps) | fall (ps) | energy (pJ) | load share (pJ) | internal (pJ) |
|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.2 | 1 | iv_lsdrv_4_schematic | 0.284 | 0.901 | 0.618 | 184.0 | 135.4 | 1.499 | 0.741 | 0.757 |
| 1.2 | 1 | iv_lsdrv_4 | 0.306 | 0.874 | 0.567 | 193.1 | 163.5 | 1.534 | 0.681 | 0.853 |
| 1.2 | 1 | sg13g2_buf_16 | 0.000 | 1.200 | 1.200 | 180.1 | 164.0 | 1.581 | 1.440 | 0.141 |
| 1.2 | 5 | iv_lsdrv_4_schematic | 0.328 | 0.887 | 0.559 | 252.1 | 190.7 | 4.149 | 3.353 | 0.797 |
| 1.2 | 5 | iv_lsdrv_4 | 0.333 | 0.868 | 0.535 | 262.4 | 226.1 | 4.112 | 3.211 | 0.901 |
| 1.2 | 5 | sg13g2_buf_16 | 0.160 | 0.843 | 0.683 | 582.3 | 341.6 | 4.861 | partial swing | partial swing |
| 1.0 | 1 | iv_lsdrv_4_schematic | 0.219 | 0.755 | 0.536 | 300.9 | 217.1 | 1.079 | 0.536 | 0.543 |
| 1.0 | 1 | iv_lsdrv_4 | 0.239 | 0.723 | 0.483 | 313.1 | 259.7 | 1.100 | 0.483 | 0.617 |
| 1.0 | 1 | sg13g2_buf_16 | 0.000 | 0.997 | 0.997 | 259.4 | 242.4 | 1.098 | 1.000 | 0.098 |
| 1.0 | 5 | iv_lsdrv_4_schematic | 0.247 | 0.761 | 0.514 | 405.8 | 304.1 | 3.134 | 2.568 | 0.566 |
| 1.0 | 5 | iv_lsdrv_4 | 0.248 | 0.743 | 0.494 | 420.4 | 357.9 | 3.122 | 2.472 | 0.649 |
| 1.0 | 5 | sg13g2_buf_16 | 0.223 | 0.598 | 0.375 | 690.9 | 334.2 | 2.449 | partial swing | partial swing |
| 0.8 | 1 | iv_lsdrv_4_schematic | 0.160 | 0.657 | 0.497 | 655.5 | 435.8 | 0.722 | 0.398 | 0.324 |
| 0.8 | 1 | iv_lsdrv_4 | 0.152 | 0.630 | 0.477 | 676.5 | 537.0 | 0.762 | 0.382 | 0.380 |
| 0.8 | 1 | sg13g2_buf_16 | 0.057 | 0.724 | 0.667 | 463.2 | 451.9 | 0.664 | partial swing | partial swing |
| 0.8 | 5 | iv_lsdrv_4_schematic | 0.296 | 0.450 | 0.154 | 764.6 | 762.8 | 2.533 | 0.615 | 1.918 |
| 0.8 | 5 | iv_lsdrv_4 | 0.595 | 0.249 | no swing | no swing | no swing | 1.775 | no swing | no swing |
| 0.8 | 5 | sg13g2_buf_16 | 0.339 | 0.462 | 0.123 | 588.8 | 604.2 | 0.832 | partial swing | partial swing |

X of iv_lsdrv_4_schematic does not swing at tt 0.8 V 5 pF and ss 0.8 V 5 pF.

X of iv_lsdrv_4 does not swing at tt 0.8 V 5 pF, ss 0.8 V 1 pF, ss 0.8 V 5 pF and ff 0.8 V 5 pF.

X of sg13g2_buf_16 does not swing at tt 1.0 V 5 pF, ss 1.0 V 5 pF and ss 0.8 V 5 pF.

Where the low sample lies above the high one, X is still moving towards the level of one half-cycle
when the next begins.

X of sg13g2_buf_16 stops short of a rail at tt 1.2 V 5 pF, tt 1.0 V 1 pF, tt 0.8 V 1 pF, tt 0.8 V
5 pF, ss 1.2 V 1 pF, ss 1.2 V 5 pF, ss 1.0 V 1 pF, ss 0.8 V 1 pF, ff 1.2 V 5 pF, ff 1.0 V 5 pF, ff
0.8 V 1 pF and ff 0.8 V 5 pF.

## Layout against schematic

At tt, 1.2 V the wiring of the layout slows iv_lsdrv_4 as follows, with the ratio of extracted to
schematic delay in parentheses. At 1 pF the extracted cell gives rise 243.0 ps against 230.9 ps
(1.05), fall 205.6 ps against 168.8 ps (1.22), and swings 0.557 V against 0.612 V. At 5 pF the
extracted cell gives rise 330.2 ps against 316.0 ps (1.05), fall 285.4 ps against 239.2 ps (1.19),
and swings 0.540 V against 0.559 V.

## Energy per bit

The square wave carries two bits a cycle, so the energy per bit is half the energy per cycle. At tt,
1.2 V and 1 pF the extracted iv_lsdrv_4 takes 0.755 pJ a bit and sg13g2_buf_16 0.789 pJ, a ratio of
0.96. In a cycle iv_lsdrv_4 spends 0.668 pJ on the load against 1.440 pJ for sg13g2_buf_16, but
0.841 pJ inside the cell against 0.137 pJ.

## Static current

| corner | VDD (V) | iv_lsdrv_4_schematic, A low (nA) | iv_lsdrv_4_schematic, A high (nA) | iv_lsdrv_4, A low (nA) | iv_lsdrv_4, A high (nA) | sg13g2_buf_16, A low (nA) | sg13g2_buf_16, A high (nA) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 1.2 | 639.11 | 2501.28 | 638.82 | 2501.31 | 1.23 | 0.77 |
| tt | 1.0 | 382.08 | 1676.70 | 381.92 | 1676.71 | 0.83 | 0.57 |
| tt | 0.8 | 187.51 | 979.71 | 187.43 | 979.71 | 0.61 | 0.43 |
| ss | 1.2 | 474.15 | 1543.90 | 473.87 | 1543.95 | 8.59 | 5.00 |
| ss | 1.0 | 295.35 | 1028.29 | 295.17 | 1028.32 | 7.27 | 4.29 |
| ss | 0.8 | 162.41 | 606.25 | 162.29 | 606.27 | 6.12 | 3.64 |
| ff | 1.2 | 935.68 | 3711.89 | 935.23 | 3711.80 | 1.33 | 0.70 |
| ff | 1.0 | 589.82 | 2556.90 | 589.57 | 2556.82 | 0.64 | 0.42 |
| ff | 0.8 | 312.50 | 1540.77 | 312.38 | 1540.71 | 0.34 | 0.25 |

The static current of iv_lsdrv_4 is mostly the bias of MU12 or MD12 flowing through the clamp that
holds X, and it is the cell's leakage. Its leakage power is VDD times the current in the table.

## Levels for characterisation

The proposed levels entry of X is ["0.26 * vdd", "0.73 * vdd"].

The levels were fitted to the 12 points at 1.2 V and 1.0 V where X swings, in every corner and at
both loads, because the library's corners run at 1.08 V to 1.32 V. Each level was tried as a fixed
distance from its rail and as a share of VDD, from the mean of the points, and the form with the
smaller worst miss was taken. The low level lies 0.239 V to 0.342 V above ground, and a share of VDD
misses it by at most 30 mV where a fixed distance misses it by 52 mV. The high level lies 0.244 V to
0.332 V below VDD, and a share misses it by at most 30 mV where a fixed distance misses it by 56 mV.
The points at 0.8 V are left out, because no corner of the library runs that low.

signoff reads the levels entry of an output as the most that a 0 may be and the least that a 1 may
be, and characterisation times X between its measured resting levels, so the entry in
signoff/ivlane.toml is a bound with a margin over the corner spread rather than the fit. It is
["0.35", "vdd - 0.35"], which is 0.35 V and 0.85 V at 1.2 V.

## Run

These figures were made by `tclsh study/iv_lsdrv_4.tcl` at commit 17b7b15 on Sun Dec 20 03:13:35 UTC
2026, which took 923 s with the three corners run side by side. You can repeat them with `make
study`, which first extracts the kit cells with `signoff extract signoff/kit.toml sg13g2_buf_16
sg13g2_inv_4` and iv_lsdrv_4 with `make extract`. The decks, the logs and the schematic netlist for
ngspice are left in build/study/iv_lsdrv_4.
