* iv_lsrcv_1 schematic

* Bootstrapped restorer rebuilt from the lf-converter of the thesis
* "Contributions to the CMOS design of drivers and logic-level restorers in
* high-performance systems and interconnects" (chapter 4, section 4.2, table
* 4.1), for SG13G2 at 1.2 V. Device names are the thesis's where it names
* them. The figure is not part of the thesis's text, so the wiring follows the
* prose of section 4.2:
*   out = not A (MD3 down, MU4 up with its gate on node 2)
*   node 2 follows A through M5 while A is low, and is boosted to VDD by Cb
*   node 1 is precharged by MU0 while out is high, and joined to node 2 by
*   MU1 while out is low
* X = not out restores A to full swing, so X = A.
*
* Departures from section 4.2, with their reasons:
* - Node 1 is precharged to VDD, and Cb's gate plate sits on node 1. The
*   thesis precharges node 1 to Vddl, a diode drop below VDD, and boosts node
*   2. With the gate plate on node 2, which starts one threshold below VDD,
*   the sg13_lv_nmos Cb left inversion part way up its step, and 8 fF of
*   wiring on node 2 in the first layout held node 2 0.2 V below VDD. On
*   node 1 Cb starts in deep inversion. Vddl and its diode M2 are gone.
* - MU1 takes its gate from out, so it joins node 1 to node 2 as soon as out
*   starts to fall, and node 2 starts the boost near VDD. The thesis gates MU1
*   from a copy of out through a source driver, which is gone too.
* - Cb is fed from nb, an inner full-swing copy of A, so its step follows
*   VDD. A Cb fed by the line step cannot keep node 2 within VDD + 0.3 V at
*   the fast corner.
* - MU0 takes its gate from nb. A gate on A would sit at the far-end low
*   level of the line (0.3 V to 0.4 V) and leave MU0 barely on.
* - M5 passes A to node 2 with its gate at VDD, so it clips node 2 at
*   VDD - Vtn before the boost, and the boosted level does not depend on the
*   line's step.
* - Every PMOS sits in the row's NWell at VDD, MU0 and MU1 included, where
*   the thesis ties their wells to node 1.
* - MU8, not in the thesis, is a weak keeper that holds node 2 at VDD while
*   out is low, so a 1 held on A keeps MU4 off once the boost has leaked away.
*   A 0 held on A needs no keeper, because M5 holds node 2 at the line's level.
* - The output inverter XIO has the sizes of the output stage of sg13g2_buf_1.
*
* Cb sets the boost window, whose upper edge is the junction bound of the
* stress rows at 1.32 V and whose lower edge is node 2 within 0.1 V of VDD
* at tt and ss. Each 2 fF of wiring on node 2 lowers the boost by about
* 0.045 V. Cb of 1.8 um in three fingers meets both edges on the schematic
* with no wiring (junctions at most 0.21 V, node 2 0.06 V above VDD) and with
* 6 fF added on node 2 and 2 fF on node 1 (node 2 0.095 V below VDD at ss).
* The layout puts 1.8 fF of wiring on node 2 and 1.0 fF on node 1.
*
* NMOS fingers are at most 0.81u and PMOS fingers at most 1.22u, the row's
* finger widths.
.SUBCKT iv_lsrcv_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input stage
MD3 out A VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MU4 out n2 VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=2
M5 n2 VDD A VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=5

* boost
MPXIB nb out VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MNXIB nb out VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
MCB nb n1 nb VSS sg13_lv_nmos m=1 w=1.80u l=300.00n ng=3
MU0 n1 nb VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MU1 n2 out n1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1

* keeper
MU8 n2 out VDD VDD sg13_lv_pmos m=1 w=0.15u l=2.00u ng=1

* output
MPXIO X out VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNXIO X out VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
