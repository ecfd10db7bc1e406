# iv_bufsl_8 header

iv_bufsl_8 gives X = A while SLEEP is low and holds X low while SLEEP is high. Its output stage is
that of sg13g2_buf_8 (5.92 um NMOS, 8.96 um PMOS), and the sources of its PMOS sit on a virtual
supply that an sg13_hv_pmos header feeds from VDD. A NAND of A and the inverted SLEEP drives the
output stage from the same virtual supply. Two small inverters on VDD drive the header gate and the
parking NMOS from SLEEP, so the header is fully on while awake and off with VGS = 0 in standby. The
PMOS of the first inverter, which is off in standby, is an sg13_hv_pmos as well. The thick-oxide
header leaks far less than a thin-oxide device of its width, but it also conducts far less, so it
must be wide, and this study sets its width.

## Test bench

Each corner is one ngspice run with its own models, supply and temperature. The run holds iv_bufsl_8
at every header width, iv_bufsl_8 with the header replaced by a short (the ideal header), and the
extracted sg13g2_buf_8, each with its own supply. iv_bufsl_8 is simulated from its schematic,
because only the schematic can take every header width. A square wave with 100 ps edges drives every
cell through its own extracted sg13g2_inv_4. The header is at its least length, and its finger count
follows from the finger height that the row allows.

A delay runs from A crossing half of VDD to X crossing half of VDD on the same edge, with SLEEP low.
Each load is simulated with a period long enough for X to come within 1% of both rails. Standby
leakage is VDD times the supply current at the DC operating point with SLEEP high and A held low or
high. The same run then toggles A with SLEEP high to check that X stays parked.

## Delay at tt

| header | rise, 0.1 pF (ps) | fall, 0.1 pF (ps) | rise, 0.3 pF (ps) | fall, 0.3 pF (ps) | rise, 1 pF (ps) | fall, 1 pF (ps) |
|---|---:|---:|---:|---:|---:|---:|
| 10 um | 111.0 | 104.2 | 341.8 | 167.0 | 2785.5 | 377.6 |
| 20 um | 109.0 | 103.4 | 291.6 | 165.1 | 1586.9 | 369.7 |
| 40 um | 106.0 | 102.2 | 246.4 | 162.4 | 962.0 | 361.0 |
| 60 um | 104.0 | 101.4 | 225.3 | 160.6 | 755.1 | 356.6 |
| 80 um | 102.4 | 100.8 | 213.0 | 159.3 | 657.4 | 353.9 |
| 100 um | 101.2 | 100.3 | 204.8 | 158.4 | 602.1 | 352.2 |
| 120 um | 100.2 | 99.9 | 198.9 | 157.7 | 566.7 | 351.1 |
| 140 um | 99.4 | 99.5 | 194.4 | 157.1 | 542.2 | 350.2 |
| 160 um | 98.7 | 99.3 | 190.9 | 156.7 | 524.2 | 349.5 |
| 180 um | 98.1 | 99.0 | 188.1 | 156.3 | 510.5 | 349.0 |
| 200 um | 97.6 | 98.8 | 185.7 | 156.0 | 499.6 | 348.6 |
| 300 um | 95.8 | 98.2 | 178.2 | 155.0 | 467.1 | 347.4 |
| 400 um | 94.8 | 97.8 | 174.1 | 154.5 | 451.0 | 346.8 |
| ideal header | 90.5 | 96.3 | 160.1 | 152.8 | 401.2 | 345.0 |
| sg13g2_buf_8 | 91.8 | 92.1 | 162.0 | 149.7 | 405.7 | 346.5 |

## Delay at ss

| header | rise, 0.1 pF (ps) | fall, 0.1 pF (ps) | rise, 0.3 pF (ps) | fall, 0.3 pF (ps) | rise, 1 pF (ps) | fall, 1 pF (ps) |
|---|---:|---:|---:|---:|---:|---:|
| 10 um | 173.0 | 163.7 | 611.3 | 269.3 | 4867.1 | 623.9 |
| 20 um | 169.7 | 161.1 | 498.7 | 264.8 | 2734.8 | 608.6 |
| 40 um | 165.1 | 159.2 | 406.3 | 259.9 | 1632.3 | 592.4 |
| 60 um | 161.8 | 157.8 | 365.6 | 256.6 | 1263.8 | 584.2 |
| 80 um | 159.3 | 156.7 | 342.6 | 254.3 | 1086.5 | 579.5 |
| 100 um | 157.3 | 155.9 | 327.6 | 252.7 | 985.5 | 576.5 |
| 120 um | 155.7 | 155.1 | 316.9 | 251.4 | 921.0 | 574.4 |
| 140 um | 154.3 | 154.6 | 308.9 | 250.4 | 876.6 | 572.9 |
| 160 um | 153.2 | 154.1 | 302.6 | 249.5 | 844.1 | 571.8 |
| 180 um | 152.3 | 153.7 | 297.5 | 248.9 | 819.4 | 570.9 |
| 200 um | 151.4 | 153.4 | 293.4 | 248.3 | 799.8 | 570.2 |
| 300 um | 148.5 | 152.2 | 280.1 | 246.5 | 742.1 | 568.0 |
| 400 um | 146.7 | 151.5 | 272.9 | 245.6 | 713.6 | 567.0 |
| ideal header | 139.4 | 148.9 | 248.4 | 242.6 | 626.1 | 564.0 |
| sg13g2_buf_8 | 141.8 | 142.9 | 251.4 | 237.9 | 631.9 | 564.1 |

## Standby leakage at tt

| header | A low (nW) | A high (nW) | mean (nW) | mean ratio | worse state ratio |
|---|---:|---:|---:|---:|---:|
| 10 um | 0.067 | 0.066 | 0.067 | 0.111 | 0.144 |
| 20 um | 0.068 | 0.067 | 0.067 | 0.112 | 0.146 |
| 40 um | 0.069 | 0.069 | 0.069 | 0.115 | 0.150 |
| 60 um | 0.071 | 0.071 | 0.071 | 0.118 | 0.154 |
| 80 um | 0.073 | 0.073 | 0.073 | 0.121 | 0.158 |
| 100 um | 0.075 | 0.075 | 0.075 | 0.124 | 0.161 |
| 120 um | 0.077 | 0.076 | 0.077 | 0.127 | 0.165 |
| 140 um | 0.079 | 0.078 | 0.078 | 0.130 | 0.169 |
| 160 um | 0.081 | 0.080 | 0.080 | 0.133 | 0.173 |
| 180 um | 0.082 | 0.082 | 0.082 | 0.136 | 0.177 |
| 200 um | 0.084 | 0.083 | 0.084 | 0.139 | 0.181 |
| 300 um | 0.092 | 0.092 | 0.092 | 0.153 | 0.199 |
| 400 um | 0.099 | 0.101 | 0.100 | 0.166 | 0.218 |
| ideal header | 0.818 | 0.830 | 0.824 | 1.371 | 1.796 |
| sg13g2_buf_8 | 0.741 | 0.462 | 0.601 | 1.000 | 1.000 |

## Standby leakage at ss

| header | A low (nW) | A high (nW) | mean (nW) | mean ratio | worse state ratio |
|---|---:|---:|---:|---:|---:|
| 10 um | 1.882 | 2.054 | 1.968 | 0.591 | 0.833 |
| 20 um | 1.964 | 2.132 | 2.048 | 0.615 | 0.864 |
| 40 um | 2.134 | 2.294 | 2.214 | 0.665 | 0.930 |
| 60 um | 2.307 | 2.462 | 2.384 | 0.716 | 0.998 |
| 80 um | 2.482 | 2.632 | 2.557 | 0.768 | 1.067 |
| 100 um | 2.653 | 2.803 | 2.728 | 0.819 | 1.136 |
| 120 um | 2.819 | 2.973 | 2.896 | 0.869 | 1.205 |
| 140 um | 2.974 | 3.139 | 3.056 | 0.918 | 1.273 |
| 160 um | 3.114 | 3.297 | 3.205 | 0.962 | 1.337 |
| 180 um | 3.235 | 3.443 | 3.339 | 1.002 | 1.396 |
| 200 um | 3.339 | 3.575 | 3.457 | 1.038 | 1.450 |
| 300 um | 3.656 | 4.004 | 3.830 | 1.150 | 1.623 |
| 400 um | 3.802 | 4.199 | 4.000 | 1.201 | 1.702 |
| ideal header | 4.165 | 4.643 | 4.404 | 1.322 | 1.882 |
| sg13g2_buf_8 | 4.195 | 2.466 | 3.331 | 1.000 | 1.000 |

Each ratio divides by sg13g2_buf_8 in the same run, the mean ratio by its mean over both states of A
and the worse state ratio state by state. The ideal header row is the cell without a header, so the
difference to each width is what the header saves. With SLEEP high and A toggling, the highest X
over every width is 1.01% of VDD at tt and 0.51% of VDD at ss.

## Choice

The header is 120 um wide. No width that keeps the mean standby leakage within 90% of that of
sg13g2_buf_8 at both corners keeps the delays at 1 pF within 25% of the ideal header, so the widest
such width is taken, which has the least delay. A wider header conducts more, but at ss it also
leaks more. The bound keeps a tenth below S10, because the junction current that dominates at ss
grows with the drawn diffusions, which the schematic only estimates.

At 120 um the rise delay at 1 pF is 1.41 at tt and 1.47 at ss times that of the ideal header, and
the leakage ratio to sg13g2_buf_8 is 0.127 (mean) and 0.165 (worse state) at tt and 0.869 (mean) and
1.205 (worse state) at ss.

## Area

Each header finger is at most 0.65 um. Its diffusion must lie NW.c1 (0.62 um) inside the NWell,
whose edge is at 1.75 um, and its ThickGateOx must enclose the gate by TGO.c (0.34 um) and keep
TGO.b (0.27 um) from the tap under the VDD rail at 3.63 um. The gate length is Gat.a4 (0.40 um), and
each shared diffusion holds one contact (Cnt.a, 0.16 um) at Cnt.f (0.11 um) from both gates, which
gives a pitch of 0.78 um. The end diffusions add Cnt.c (0.07 um), and the ThickGateOx region extends
TGO.a (0.27 um) past them. It keeps TGO.b from the thin-oxide PMOS beside it and half of TGO.e
(0.86 um) from the cell edge, so abutted cells keep the full spacing. The other thick-oxide PMOS
share the region and the VDD diffusion at its end, so each of their fingers adds one pitch.

| item | value |
|---|---:|
| header fingers | 185 |
| other thick-oxide fingers | 1 |
| header diffusion length (um) | 145.38 |
| ThickGateOx length (um) | 145.92 |
| row length of the header (um) | 146.62 |
| thin-oxide PMOS part (um) | 7.37 |
| cell width (um) | 154.08 |
| cell area (um2) | 582.4 |

The thin-oxide PMOS part is sg13g2_buf_8 (6.24 um, 11 PMOS fingers) scaled to the PMOS fingers of
iv_bufsl_8, and the estimate places the NMOS devices in the PWell below the header strip.

The drawn cell is 301.44 um by 3.78 um (1139.4 um2), wider than the estimate, because the capacitor
MCD on vvdd needs its thick-oxide gate area in the PWell half of the row, where its diffusion can be
only 0.44 um tall between TGO.a and TGO.b from the VSS tap and NW.d1 from the NWell, so its fingers
run past the east end of the header.

## Run

These figures were made by `tclsh study/iv_bufsl_8.tcl` at commit 3acec62 on Sun Dec 20 14:23:58 UTC
2026, which took 292 s. It extracts sg13g2_buf_8 and sg13g2_inv_4 with `signoff extract
signoff/kit.toml` where their netlists are missing. The decks, logs and schematic netlists are left
in build/study/iv_bufsl_8, one folder a corner.
