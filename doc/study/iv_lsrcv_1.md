# iv_lsrcv_1 receiver study

iv_lsrcv_1 is the receiver at the far end of a low-swing lane. It takes the line that iv_lsdrv_4
drives, which rests about a threshold away from each rail, and restores it to full swing (X = A). It
is rebuilt for SG13G2 from the lf-converter of the thesis *Contributions to the CMOS design of
drivers and logic-level restorers in high-performance systems and interconnects* (chapter 4, section
4.2, table 4.1). iv_lsrcv_1 is given both as its schematic and as the netlist that sign-off extracts
from its layout, side by side in every table but the boost window samples, which probe node 2 of the
schematic.

## Circuit

The input stage is an inverter whose two halves take different gates. MD3 pulls the inner node out
down from A, and MU4 pulls it up with its gate on node 2. While A is low, M5 passes the line to node
2, so MU4 turns on. While A is high, node 2 must sit at VDD or above to turn MU4 off, because the
line's high level lies well below VDD. M5 brings node 2 up with the line to at most one threshold
below VDD, and the boost lifts it the rest of the way. nb is a full-swing copy of A, made from out
by the inverter XIB. While out is high, MU0 precharges node 1 to VDD. When A rises, out falls, MU1
joins node 1 to node 2, and nb rises under the capacitor Cb (MCB, an sg13_lv_nmos of 1.8 um by
0.3 um in 3 fingers, with its gate plate on node 1 and its source and drain on nb). Cb lifts node 1
above VDD, and node 1 lifts node 2 through MU1. MU8 is a weak keeper of node 2, and the output
inverter XIO gives X = not out.

The table lists every transistor as the schematic gives it, with its nets in drain, gate, source and
bulk order and the group that the schematic puts it in. The schematic flattens its inverters, so XIB
and XIO appear as their PMOS (MP) and NMOS (MN).

| device | type | W (um) | L (um) | fingers | D G S B | group |
|---|---|---:|---:|---:|---|---|
| MD3 | sg13_lv_nmos | 2.00 | 0.13 | 3 | out A VSS VSS | input stage |
| MU4 | sg13_lv_pmos | 2.00 | 0.13 | 2 | out n2 VDD VDD | input stage |
| M5 | sg13_lv_nmos | 4.00 | 0.13 | 5 | n2 VDD A VSS | input stage |
| MPXIB | sg13_lv_pmos | 1.00 | 0.13 | 1 | nb out VDD VDD | boost |
| MNXIB | sg13_lv_nmos | 0.50 | 0.13 | 1 | nb out VSS VSS | boost |
| MCB | sg13_lv_nmos | 1.80 | 0.30 | 3 | nb n1 nb VSS | boost |
| MU0 | sg13_lv_pmos | 1.00 | 0.13 | 1 | n1 nb VDD VDD | boost |
| MU1 | sg13_lv_pmos | 1.00 | 0.13 | 1 | n2 out n1 VDD | boost |
| MU8 | sg13_lv_pmos | 0.15 | 2.00 | 1 | n2 out VDD VDD | keeper |
| MPXIO | sg13_lv_pmos | 1.12 | 0.13 | 1 | X out VDD VDD | output |
| MNXIO | sg13_lv_nmos | 0.74 | 0.13 | 1 | X out VSS VSS | output |

The widest finger is 1.12 um for sg13_lv_pmos and 0.80 um for sg13_lv_nmos, within the row's finger
widths of 1.22 um and 0.81 um.

## Design decisions

The figure of the thesis is not part of its text, so the wiring follows the prose of section 4.2.
The cell departs from that section as listed below, each time for the reason given.

- Node 1 is precharged to VDD, and the gate plate of Cb sits on node 1. The thesis precharges node 1
  to Vddl, a diode drop below VDD, and boosts node 2. With the gate plate on node 2, which starts
  one threshold below VDD, the sg13_lv_nmos capacitor left inversion part way up its step, and 8 fF
  of wiring on node 2 in the first layout held node 2 0.2 V below VDD. On node 1 Cb starts in deep
  inversion. The cell therefore has no Vddl and no diode to make it.
- MU1 takes its gate from out, so it joins node 1 to node 2 as soon as out starts to fall, and node
  2 starts the boost near VDD. The thesis gates MU1 from a copy of out made by a source driver,
  which the cell does not have either.
- Cb is fed from nb, an inner full-swing copy of A, so its step is VDD at every corner. A Cb fed by
  the line's own step, which varies with the driver, the wire and the corner, can't keep node 2
  below VDD + 0.3 V at the fast corner.
- MU0 takes its gate from nb rather than from A. A gate on A would sit at the line's far-end low
  level of 0.3 V to 0.4 V and leave MU0 barely on.
- M5 has its gate at VDD, so it clips node 2 at one threshold below VDD before the boost, and the
  boosted level does not depend on the line's swing.
- Every PMOS, MU0 and MU1 included, sits in the row's NWell at VDD, where the thesis ties the wells
  of MU0 and MU1 to node 1. A diffusion on node 1 or node 2 is then forward biased by as much as
  that node rises above VDD, which the boost window below bounds.
- MU8, which is not in the thesis, is a weak keeper (0.15 um by 2 um) that holds node 2 at VDD while
  out is low. Once the boost has leaked away, a 1 held on A would otherwise let node 2 fall to the
  line's level through M5, and MU4 would conduct against MD3. A 0 held on A needs no keeper, because
  M5 then holds node 2 at the line's level.
- The output inverter XIO has the sizes of the output stage of sg13g2_buf_1, so the two cells drive
  their loads alike.
- Cb sets the boost window. Its upper edge is the junction bound of the stress rows at 1.32 V and
  its lower edge is node 2 within 0.1 V of VDD at tt and ss. Wiring on node 2 lowers the boost by
  about 0.045 V for each 2 fF, so Cb was sized to keep both edges with no wiring and with 6 fF added
  on node 2 and 2 fF on node 1 (design probes on the schematic, not rerun here). The layout puts
  about 1.8 fF on node 2 and 1.0 fF on node 1, and the tables below give both netlists.
- No device was moved to the thick-oxide sg13_hv_nmos or sg13_hv_pmos. Every stress row is within
  the thin-oxide rating of 1.65 V at every stress point on both netlists, as the stress table below
  shows.

## Test bench

Each corner is one ngspice run: tt at 25 C and 1.2 V, ss at 125 C and 1.08 V, and ff at -40 C and
1.32 V, with the models mos_tt, mos_ss and mos_ff. In each run one 500 MHz source with 100 ps edges
drives a lane for every cell and load. A lane is sg13g2_inv_4, then iv_lsdrv_4, then 1000 um of
Metal3 at 1.54329 ohm and 0.182832 fF per um as three pi sections, then the receiver under test with
its own supply source, loaded by CL. sg13g2_inv_4 and iv_lsdrv_4 are the netlists that sign-off
extracts with rc parasitics from their layouts, and so are iv_lsrcv_1 and sg13g2_buf_1 in the rows
marked extracted. The rows marked schematic are the CDL of each cell, with every transistor turned
into an instance of the kit's model subcircuit. Compare the two schematic rows for a like-for-like
pair, and the two rows of each cell for the effect of its layout.

A run lasts 6 cycles and half a period more, so that the last edge of X ends inside the run, and the
last two whole cycles are measured. A low and A high are the least and greatest voltage of A over
those cycles, and likewise for X. A delay runs from A crossing the middle of its own swing to X
crossing half VDD, and each of rise and fall is the mean of the two cycles. Energy per cycle is VDD
times the charge drawn from the receiver's own supply over the two cycles, halved. Where X swings
from rail to rail, the energy holds CL x VDD^2 (72 fJ at 50 fF and 1.2 V) as well as the cell's own
switching, short-circuit and static current. Power is that energy over the 2 ns period. The
power-delay product is the power times the mean of the rise and fall delays, as in section 4.3 of
the thesis. Energy that the receiver draws from the line is paid by iv_lsdrv_4 and is in neither
cell's figure.

X is timed only where it comes within 10% of VDD of each rail. Where it passes half VDD but stops
short of that, the delay and the PDP read partial swing, and where it does not pass half VDD they
read no swing. Energy and power are given in every case.

For iv_lsrcv_1 (schematic), X stops more than 1% of VDD short of a rail at tt with 200 and 500 fF,
at ss with 100, 200 and 500 fF and at ff with 200 and 500 fF. There the load takes CL x VDD x (X
high - X low) in a cycle rather than CL x VDD^2.

For iv_lsrcv_1 (extracted), X stops more than 1% of VDD short of a rail at tt with 100, 200 and
500 fF, at ss with 100, 200 and 500 fF and at ff with 200 and 500 fF. There the load takes CL x VDD
x (X high - X low) in a cycle rather than CL x VDD^2.

For sg13g2_buf_1 (schematic), X stops more than 1% of VDD short of a rail at tt with 100, 200 and
500 fF, at ss with 100, 200 and 500 fF and at ff with 200 and 500 fF. There the load takes CL x VDD
x (X high - X low) in a cycle rather than CL x VDD^2.

For sg13g2_buf_1 (extracted), X stops more than 1% of VDD short of a rail at tt with 100, 200 and
500 fF, at ss with 50, 100, 200 and 500 fF and at ff with 200 and 500 fF. There the load takes CL x
VDD x (X high - X low) in a cycle rather than CL x VDD^2.

## Delay, energy and power-delay product

### tt, 25 C, 1.2 V

| cell | CL (fF) | A low (V) | A high (V) | X low (V) | X high (V) | rise (ps) | fall (ps) | mean (ps) | energy (fJ) | power (uW) | PDP (fJ) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| iv_lsrcv_1 (schematic) | 50 | 0.359 | 0.859 | -0.006 | 1.208 | 310.1 | 500.9 | 405.5 | 127.9 | 64.0 | 25.94 |
| iv_lsrcv_1 (schematic) | 100 | 0.359 | 0.859 | 0.009 | 1.190 | 442.2 | 608.0 | 525.1 | 196.9 | 98.4 | 51.69 |
| iv_lsrcv_1 (schematic) | 200 | 0.359 | 0.859 | 0.218 | 1.057 | partial swing | partial swing | partial swing | 255.5 | 127.8 | partial swing |
| iv_lsrcv_1 (schematic) | 500 | 0.359 | 0.859 | 0.538 | 0.915 | partial swing | partial swing | partial swing | 260.5 | 130.2 | partial swing |
| iv_lsrcv_1 (extracted) | 50 | 0.360 | 0.858 | -0.005 | 1.206 | 317.6 | 515.8 | 416.7 | 131.7 | 65.8 | 27.43 |
| iv_lsrcv_1 (extracted) | 100 | 0.360 | 0.858 | 0.013 | 1.188 | 448.9 | 624.4 | 536.7 | 200.1 | 100.0 | 53.69 |
| iv_lsrcv_1 (extracted) | 200 | 0.360 | 0.858 | 0.238 | 1.060 | partial swing | partial swing | partial swing | 255.4 | 127.7 | partial swing |
| iv_lsrcv_1 (extracted) | 500 | 0.360 | 0.858 | 0.557 | 0.925 | partial swing | partial swing | partial swing | 259.5 | 129.8 | partial swing |
| sg13g2_buf_1 (schematic) | 50 | 0.342 | 0.862 | -0.006 | 1.208 | 324.3 | 310.0 | 317.1 | 85.8 | 42.9 | 13.60 |
| sg13g2_buf_1 (schematic) | 100 | 0.342 | 0.862 | -0.002 | 1.164 | 461.9 | 404.8 | 433.3 | 152.8 | 76.4 | 33.11 |
| sg13g2_buf_1 (schematic) | 200 | 0.342 | 0.862 | 0.043 | 0.873 | partial swing | partial swing | partial swing | 210.9 | 105.5 | partial swing |
| sg13g2_buf_1 (schematic) | 500 | 0.342 | 0.862 | 0.193 | 0.622 | partial swing | partial swing | partial swing | 222.9 | 111.5 | partial swing |
| sg13g2_buf_1 (extracted) | 50 | 0.342 | 0.863 | -0.005 | 1.206 | 325.8 | 309.3 | 317.6 | 85.9 | 43.0 | 13.64 |
| sg13g2_buf_1 (extracted) | 100 | 0.342 | 0.863 | -0.002 | 1.160 | 464.7 | 404.7 | 434.7 | 152.5 | 76.3 | 33.15 |
| sg13g2_buf_1 (extracted) | 200 | 0.342 | 0.863 | 0.047 | 0.868 | partial swing | partial swing | partial swing | 209.0 | 104.5 | partial swing |
| sg13g2_buf_1 (extracted) | 500 | 0.342 | 0.863 | 0.198 | 0.623 | partial swing | partial swing | partial swing | 220.3 | 110.2 | partial swing |

### ss, 125 C, 1.08 V

| cell | CL (fF) | A low (V) | A high (V) | X low (V) | X high (V) | rise (ps) | fall (ps) | mean (ps) | energy (fJ) | power (uW) | PDP (fJ) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| iv_lsrcv_1 (schematic) | 50 | 0.318 | 0.771 | -0.001 | 1.085 | 467.4 | 696.1 | 581.8 | 99.1 | 49.5 | 28.82 |
| iv_lsrcv_1 (schematic) | 100 | 0.318 | 0.771 | 0.186 | 1.020 | partial swing | partial swing | partial swing | 129.7 | 64.8 | partial swing |
| iv_lsrcv_1 (schematic) | 200 | 0.318 | 0.771 | 0.467 | 0.921 | partial swing | partial swing | partial swing | 135.1 | 67.6 | partial swing |
| iv_lsrcv_1 (schematic) | 500 | 0.318 | 0.771 | 0.669 | 0.872 | no swing | no swing | no swing | 128.6 | 64.3 | no swing |
| iv_lsrcv_1 (extracted) | 50 | 0.319 | 0.771 | 0.003 | 1.083 | 480.1 | 724.2 | 602.1 | 102.5 | 51.3 | 30.87 |
| iv_lsrcv_1 (extracted) | 100 | 0.319 | 0.771 | 0.214 | 1.021 | partial swing | partial swing | partial swing | 130.6 | 65.3 | partial swing |
| iv_lsrcv_1 (extracted) | 200 | 0.319 | 0.771 | 0.493 | 0.929 | partial swing | partial swing | partial swing | 135.3 | 67.6 | partial swing |
| iv_lsrcv_1 (extracted) | 500 | 0.319 | 0.771 | 0.687 | 0.881 | no swing | no swing | no swing | 129.0 | 64.5 | no swing |
| sg13g2_buf_1 (schematic) | 50 | 0.297 | 0.774 | -0.006 | 1.071 | 489.6 | 442.2 | 465.9 | 67.0 | 33.5 | 15.60 |
| sg13g2_buf_1 (schematic) | 100 | 0.297 | 0.774 | 0.015 | 0.843 | partial swing | partial swing | partial swing | 97.5 | 48.8 | partial swing |
| sg13g2_buf_1 (schematic) | 200 | 0.297 | 0.774 | 0.080 | 0.558 | partial swing | partial swing | partial swing | 106.4 | 53.2 | partial swing |
| sg13g2_buf_1 (schematic) | 500 | 0.297 | 0.774 | 0.320 | 0.619 | partial swing | partial swing | partial swing | 100.5 | 50.3 | partial swing |
| sg13g2_buf_1 (extracted) | 50 | 0.297 | 0.774 | -0.006 | 1.068 | 494.8 | 444.5 | 469.6 | 67.2 | 33.6 | 15.78 |
| sg13g2_buf_1 (extracted) | 100 | 0.297 | 0.774 | 0.016 | 0.837 | partial swing | partial swing | partial swing | 97.0 | 48.5 | partial swing |
| sg13g2_buf_1 (extracted) | 200 | 0.297 | 0.774 | 0.083 | 0.556 | partial swing | partial swing | partial swing | 105.5 | 52.7 | partial swing |
| sg13g2_buf_1 (extracted) | 500 | 0.297 | 0.774 | 0.323 | 0.620 | partial swing | partial swing | partial swing | 99.5 | 49.7 | partial swing |

### ff, -40 C, 1.32 V

| cell | CL (fF) | A low (V) | A high (V) | X low (V) | X high (V) | rise (ps) | fall (ps) | mean (ps) | energy (fJ) | power (uW) | PDP (fJ) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| iv_lsrcv_1 (schematic) | 50 | 0.371 | 0.976 | -0.005 | 1.327 | 194.6 | 325.1 | 259.8 | 170.4 | 85.2 | 22.13 |
| iv_lsrcv_1 (schematic) | 100 | 0.371 | 0.976 | -0.003 | 1.324 | 281.7 | 400.7 | 341.2 | 257.6 | 128.8 | 43.95 |
| iv_lsrcv_1 (schematic) | 200 | 0.371 | 0.976 | 0.049 | 1.270 | 431.7 | 527.6 | 479.6 | 404.9 | 202.5 | 97.11 |
| iv_lsrcv_1 (schematic) | 500 | 0.370 | 0.976 | 0.387 | 1.023 | partial swing | partial swing | partial swing | 494.0 | 247.0 | partial swing |
| iv_lsrcv_1 (extracted) | 50 | 0.371 | 0.976 | -0.004 | 1.326 | 198.8 | 331.6 | 265.2 | 173.6 | 86.8 | 23.02 |
| iv_lsrcv_1 (extracted) | 100 | 0.371 | 0.976 | -0.002 | 1.323 | 286.6 | 408.7 | 347.7 | 260.7 | 130.4 | 45.32 |
| iv_lsrcv_1 (extracted) | 200 | 0.370 | 0.976 | 0.057 | 1.267 | 434.2 | 537.4 | 485.8 | 405.8 | 202.9 | 98.58 |
| iv_lsrcv_1 (extracted) | 500 | 0.370 | 0.976 | 0.403 | 1.028 | partial swing | partial swing | partial swing | 490.1 | 245.1 | partial swing |
| sg13g2_buf_1 (schematic) | 50 | 0.356 | 0.979 | -0.006 | 1.328 | 213.2 | 211.0 | 212.1 | 109.9 | 54.9 | 11.65 |
| sg13g2_buf_1 (schematic) | 100 | 0.356 | 0.979 | -0.004 | 1.322 | 301.4 | 284.9 | 293.2 | 196.9 | 98.5 | 28.87 |
| sg13g2_buf_1 (schematic) | 200 | 0.356 | 0.979 | 0.016 | 1.225 | 468.2 | 390.8 | 429.5 | 341.2 | 170.6 | 73.28 |
| sg13g2_buf_1 (schematic) | 500 | 0.356 | 0.979 | 0.181 | 0.822 | partial swing | partial swing | partial swing | 434.5 | 217.2 | partial swing |
| sg13g2_buf_1 (extracted) | 50 | 0.356 | 0.980 | -0.005 | 1.326 | 213.1 | 209.2 | 211.1 | 109.6 | 54.8 | 11.58 |
| sg13g2_buf_1 (extracted) | 100 | 0.356 | 0.980 | -0.003 | 1.321 | 302.5 | 284.3 | 293.4 | 196.5 | 98.2 | 28.82 |
| sg13g2_buf_1 (extracted) | 200 | 0.356 | 0.980 | 0.019 | 1.219 | 470.7 | 390.3 | 430.5 | 338.6 | 169.3 | 72.88 |
| sg13g2_buf_1 (extracted) | 500 | 0.356 | 0.980 | 0.187 | 0.820 | partial swing | partial swing | partial swing | 427.9 | 213.9 | partial swing |

Over the three corners both schematics swing from rail to rail and are timed at 4 of the 12 points.
iv_lsrcv_1 takes less energy than sg13g2_buf_1 at 0 of them and has the shorter mean delay at 0. In
this lane sg13g2_buf_1 restores the line faster and with less energy than iv_lsrcv_1 wherever both
swing fully.

At tt the two schematics compare as follows. At 50 fF iv_lsrcv_1 takes 127.9 fJ a cycle against
85.8 fJ for sg13g2_buf_1 (1.49 times), with a mean delay of 405.5 ps against 317.1 ps and a
power-delay product of 25.94 fJ against 13.60 fJ. At 100 fF, 200 fF and 500 fF at least one of them
does not swing from rail to rail, so they are not compared there.

At tt and 50 fF X of iv_lsrcv_1 falls in 500.9 ps and rises in 310.1 ps, against 310.0 ps for the
fall of sg13g2_buf_1. The fall is the slower edge, because when A falls M5 must empty node 2, and
through MU1 node 1 and Cb, into the line until node 2 lies |Vtp| below VDD, where MU4 turns on and
out can rise. The line's driver sinks that charge on every falling edge.

These figures were made by `tclsh study/iv_lsrcv_1.tcl` at commit 63cf63d on Sun Dec 20 11:58:26 UTC
2026.

## Restoring and holding

The S4 rows hold the levels of X in steady 500 MHz operation, with iv_lsdrv_4 driving iv_lsrcv_1
through 1 mm and through 440 um of the same wire, each into 50 fF. The S12 rows hold them after A
has been held at each level for 100 us, through 1 mm and with no wire. Both give the worst level of
X as a share of VDD, and each corner runs at its own supply and temperature. The row lsrcv_boost
gives VDD minus node 2 at the end of the high half-cycle, through 1 mm and with no wire at 50 fF,
and binds at tt and ss only, the lower edge of the boost window below.

| row | limit | tt, schematic | tt, extracted | ss, schematic | ss, extracted | ff, schematic | ff, extracted | status |
|---|---|---:|---:|---:|---:|---:|---:|---|
| lsrcv_restore_low | at most 0.1 | -0.0051 | -0.0039 | -0.0002 | 0.0027 | -0.0038 | -0.0032 | met |
| lsrcv_restore_high | at least 0.9 | 1.0062 | 1.0048 | 1.0043 | 1.0028 | 1.0054 | 1.0040 | met |
| lsrcv_hold_low | at most 0.1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | met |
| lsrcv_hold_high | at least 0.9 | 1.0000 | 1.0000 | 0.9995 | 0.9995 | 1.0000 | 1.0000 | met |
| lsrcv_boost | at most 0.1 | -0.0595 | -0.0555 | -0.0639 | -0.0534 | not run | not run | met |

These figures were made by `signoff sim signoff/ivlane.toml lsrcv_restore --schematic -j 1 --out
build/signoff/ivlane.sim.lsrcv_restore.schematic`, `signoff sim signoff/ivlane.toml lsrcv_hold
--schematic -j 1 --out build/signoff/ivlane.sim.lsrcv_hold.schematic` and `signoff sim
signoff/ivlane.toml lsrcv_boost --schematic -j 1 --out
build/signoff/ivlane.sim.lsrcv_boost.schematic` for the schematic netlist and by `signoff sim
signoff/ivlane.toml lsrcv_restore -j 1 --out build/signoff/ivlane.sim.lsrcv_restore.extracted`,
`signoff sim signoff/ivlane.toml lsrcv_hold -j 1 --out
build/signoff/ivlane.sim.lsrcv_hold.extracted` and `signoff sim signoff/ivlane.toml lsrcv_boost -j 1
--out build/signoff/ivlane.sim.lsrcv_boost.extracted` for the extracted netlist, which the study ran
at commit 63cf63d on Sun Dec 20 11:58:26 UTC 2026.

## Held input

An idle lane holds A at one of the line's far-end levels, which lie well inside the rails, so the
input stage of neither cell is fully off. The table gives the current that each cell draws from its
own supply with A held at the far-end low and high level of the lane. The levels are A low and A
high of the cell's own 50 fF lane at the same corner, as the corner tables above give them. Each
corner is one ngspice operating point at its own supply and temperature, in which every cell has its
own supply source and A is a DC source at the level.

With A held high, iv_lsrcv_1 keeps MU4 off only while node 2 lies at VDD, and once the boost has
leaked away the keeper MU8 holds it there. An operating point reproduces that state, with node 2
below VDD by 4.0 mV at tt, 8.8 mV at ss and 1.8 mV at ff. It can't show the boosted level above VDD,
which the boost window below gives for steady operation.

| corner | cell | A held low (nA) | A held high (nA) |
|---|---|---:|---:|
| tt | iv_lsrcv_1 (schematic) | 793.4 | 30.3 |
| tt | iv_lsrcv_1 (extracted) | 798.6 | 30.7 |
| tt | sg13g2_buf_1 (schematic) | 128.2 | 209.5 |
| tt | sg13g2_buf_1 (extracted) | 127.6 | 209.2 |
| ss | iv_lsrcv_1 (schematic) | 450.3 | 39.8 |
| ss | iv_lsrcv_1 (extracted) | 457.5 | 40.1 |
| ss | sg13g2_buf_1 (schematic) | 70.3 | 152.2 |
| ss | sg13g2_buf_1 (extracted) | 70.2 | 152.3 |
| ff | iv_lsrcv_1 (schematic) | 1532.9 | 19.1 |
| ff | iv_lsrcv_1 (extracted) | 1526.7 | 19.3 |
| ff | sg13g2_buf_1 (schematic) | 267.6 | 388.5 |
| ff | sg13g2_buf_1 (extracted) | 265.9 | 387.2 |

iv_lsrcv_1 draws more with A held low at every corner (793.4 nA held low against 30.3 nA held high
at tt). With A held low at about 0.36 V, MD3, 2 um wide, is in weak inversion and conducts against
MU4, which is fully on because M5 passes the same level to node 2. With A held high, MU4 is off, and
30.1 nA of the 30.3 nA at tt flows from VDD through MU8 and M5 into A, so the line's driver must
sink it. The extracted iv_lsrcv_1 draws 798.6 nA held low and 30.7 nA held high at tt. sg13g2_buf_1
draws 128.2 nA with A held low and 209.5 nA with A held high at tt, because either level leaves one
transistor of its input inverter in weak inversion against the other, which is fully on. On a lane
held low iv_lsrcv_1 draws 6.19 times the current of sg13g2_buf_1 at tt, and on a lane held high 0.14
times.

These figures were made by `tclsh study/iv_lsrcv_1.tcl` at commit 63cf63d on Sun Dec 20 11:58:26 UTC
2026.

## Boost window

While A is high, node 2 must lie close enough to VDD to hold MU4 off, and no higher above VDD than
the PMOS diffusions on nodes 1 and 2 can take without forward-biasing their junctions to the NWell.
Node 2 of the schematic is sampled 100 ps before A crosses the middle of its swing on its way down,
which is the end of the high half-cycle, with 1 mm of wire and 50 fF at tt and ss. It must lie at
most 0.1 V below VDD. The larger gap of the two measured cycles is taken, and a negative gap means
that node 2 lies above VDD. The row lsrcv_boost above gives the gap of both netlists.

| corner | VDD (V) | node 2, cycle 1 (V) | node 2, cycle 2 (V) | VDD - node 2 (V) | limit (V) | status |
|---|---:|---:|---:|---:|---:|---|
| tt | 1.2 | 1.2623 | 1.2623 | -0.0623 | 0.1 | met |
| ss | 1.08 | 1.1442 | 1.1442 | -0.0642 | 0.1 | met |

These samples were made by `tclsh study/iv_lsrcv_1.tcl` at commit 63cf63d on Sun Dec 20 11:58:26 UTC
2026.

The upper edge is the highest PMOS diffusion on a boosted net over VDD at each stress point, the
greatest junction forward bias of MU0, MU1 and MU8 there, for each netlist. It must stay at most
0.3 V.

| stress point | highest PMOS diffusion over VDD, schematic (V) | device | highest PMOS diffusion over VDD, extracted (V) | device | limit (V) | status |
|---|---:|---|---:|---|---:|---|
| tt, -40 C, 1.32 V | 0.1791 | MU0 | 0.1314 | MU0 | 0.3 | met |
| tt, 125 C, 1.32 V | 0.1904 | MU0 | 0.1506 | MU0 | 0.3 | met |
| ss, -40 C, 1.32 V | 0.1542 | MU0 | 0.1051 | MU0 | 0.3 | met |
| ss, 125 C, 1.32 V | 0.1711 | MU0 | 0.1270 | MU0 | 0.3 | met |
| ff, -40 C, 1.32 V | 0.2078 | MU0 | 0.1601 | MU0 | 0.3 | met |
| ff, 125 C, 1.32 V | 0.2087 | MU0 | 0.1720 | MU0 | 0.3 | met |

These figures were made by `signoff sim signoff/ivlane.toml lsrcv_stress --schematic -j 1 --out
build/signoff/ivlane.sim.lsrcv_stress.schematic` for the schematic netlist and by `signoff sim
signoff/ivlane.toml lsrcv_stress -j 1 --out build/signoff/ivlane.sim.lsrcv_stress.extracted` for the
extracted netlist, which the study ran at commit 63cf63d on Sun Dec 20 11:58:26 UTC 2026.

## Device stress

The stress rows hold every device with a terminal on node 1 or node 2, the nets that can rise above
VDD. iv_lsdrv_4 drives iv_lsrcv_1 at 500 MHz through 1 mm and with no wire, which gives the receiver
the largest step, into 50 fF. The rows run at every corner at 1.32 V, at -40 C and at 125 C. The
terminal voltage is the largest of |VGS|, |VGD|, |VGB| and |VDS| over time and both lanes, and the
junction forward bias is that of the source or drain to the bulk, negative where both stay reverse
biased. Each is given at its worst point, for the schematic and for the extracted netlist.

| device | largest terminal voltage, schematic (V) | at | largest terminal voltage, extracted (V) | at | limit (V) | largest junction forward bias, schematic (V) | at | largest junction forward bias, extracted (V) | at | limit (V) | status |
|---|---:|---|---:|---|---:|---:|---|---:|---|---:|---|
| M5 | 1.3200 | tt, -40 C, 1.32 V | 1.3200 | tt, -40 C, 1.32 V | 1.65 | -0.0808 | ff, 125 C, 1.32 V | -0.1292 | ff, 125 C, 1.32 V | 0.3 | met |
| MU4 | 1.5717 | ss, -40 C, 1.32 V | 1.5174 | ss, -40 C, 1.32 V | 1.65 | 0.0357 | ss, -40 C, 1.32 V | 0.0304 | ss, -40 C, 1.32 V | 0.3 | met |
| MCB | 1.5287 | ff, 125 C, 1.32 V | 1.4920 | ff, 125 C, 1.32 V | 1.65 | 0.0463 | ss, -40 C, 1.32 V | 0.0416 | ss, -40 C, 1.32 V | 0.3 | met |
| MU0 | 1.3663 | ss, -40 C, 1.32 V | 1.3616 | ss, -40 C, 1.32 V | 1.65 | 0.2087 | ff, 125 C, 1.32 V | 0.1720 | ff, 125 C, 1.32 V | 0.3 | met |
| MU1 | 1.5717 | ss, -40 C, 1.32 V | 1.5174 | ss, -40 C, 1.32 V | 1.65 | 0.2087 | ff, 125 C, 1.32 V | 0.1720 | ff, 125 C, 1.32 V | 0.3 | met |
| MU8 | 1.5717 | ss, -40 C, 1.32 V | 1.5174 | ss, -40 C, 1.32 V | 1.65 | 0.1942 | ff, 125 C, 1.32 V | 0.1612 | ff, 125 C, 1.32 V | 0.3 | met |

These figures were made by `signoff sim signoff/ivlane.toml lsrcv_stress --schematic -j 1 --out
build/signoff/ivlane.sim.lsrcv_stress.schematic` for the schematic netlist and by `signoff sim
signoff/ivlane.toml lsrcv_stress -j 1 --out build/signoff/ivlane.sim.lsrcv_stress.extracted` for the
extracted netlist, which the study ran at commit 63cf63d on Sun Dec 20 11:58:26 UTC 2026.

## Limits

iv_lsrcv_1 swings X from rail to rail at 500 MHz at every corner only up to 50 fF, the lightest load
of this study. At 100 fF it does not at ss. The cell therefore suits a short local net, such as the
input of a flip-flop, and a longer or heavier net must be buffered after X. The S4 and S12 rows are
run at 50 fF, so they cover no heavier load.

At 0.8 V iv_lsrcv_1 does not restore the line at 500 MHz. `signoff sim signoff/ivlane.toml
lsrcv_restore --at vdd=0.8`, run on the extracted netlists of the present layout on 2026-12-20 and
not rerun by this study, left the low level of X at 43% of VDD at tt, where S4 allows 10%. At ss the
far end of the line did not swing, because iv_lsdrv_4 does not swing at 0.8 V there. A lower rate
was not tried.

## Run

The study was run by `tclsh study/iv_lsrcv_1.tcl` at commit 63cf63d on Sun Dec 20 11:58:26 UTC 2026
and took 999 s on one core, sign-off runs included. It extracts sg13g2_buf_1 and sg13g2_inv_4 with
`signoff extract signoff/kit.toml sg13g2_buf_1 sg13g2_inv_4` and iv_lsdrv_4 with `signoff extract
signoff/ivlane.toml iv_lsdrv_4` where their netlists are missing from build/extracted. It stops at
once if build/extracted lacks iv_lsrcv_1, so you must run `signoff extract signoff/ivlane.toml
iv_lsrcv_1` on the current layout first. The decks, logs and schematic netlists are left in
build/study/iv_lsrcv_1, and each sign-off run in its own folder under build/signoff.
