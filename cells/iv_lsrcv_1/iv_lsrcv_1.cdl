* iv_lsrcv_1 schematic

* Bootstrapped restorer rebuilt from the lf-converter of the thesis
* "Contributions to the CMOS design of drivers and logic-level restorers in
* high-performance systems and interconnects" (chapter 4, section 4.2, table
* 4.1), for SG13G2 at 1.2 V. Device names are the thesis's where it names
* them. The figure is not part of the thesis's text, so the wiring follows the
* prose of section 4.2:
*   out = not A (MD3 down, MU4 up with its gate on node 2)
*   node 2 follows A through M5 while A is low, and is boosted to VDD by Cb
*   node 1 is precharged to Vddl by MU0 while out is high, and joined to
*   node 2 by MU1 while out is low; node 3 (XIN0) keeps the two apart while
*   out is high
* X = not out restores A to full swing, so X = A.
*
* Choices the prose leaves open, with their reasons:
* - Vddl is made by M2, a diode-connected NMOS from VDD, as the prose says.
*   Table 4.1 gives M2 a width far above that of M5, so M2 is taken as that
*   diode and M5 as the pass device. M2 only charges Vddl up to VDD - Vtn.
*   Each cycle MU0 returns some of the boosted charge of node 1 to Vddl, so at
*   500 MHz and 1.32 V Vddl rides up to about 0.12 V above VDD, and it counts
*   as a boosted net of the stress rows. A bleed that held it one threshold below VDD (a diode of
*   0.15/5 um) drew 1.2 uA at tt in a design probe, so none is fitted.
* - M5 passes A to node 2 with its gate at VDD. A gate held at Vddl, one
*   SG13G2 threshold below VDD, would stop the line's high level near 0.2 V.
*   M5 also clips node 2 at VDD - Vtn before the boost, so the boosted level
*   does not depend on the line's step.
* - Cb is fed from nb, an inner full-swing copy of A (XIB), so its step
*   follows VDD, and its gate plate sits on node 2. A Cb fed by the line
*   step cannot keep node 2 within VDD + 0.3 V at the fast corner.
* - MU0 takes its gate from nb rather than from A. A gate at the far-end low
*   level of A (0.3 V to 0.4 V) would leave MU0 barely on against a source at
*   Vddl, one threshold below VDD, and node 1 would not be precharged.
* - XIN0 (MU7, MD6) is an inverter from nb, so node 3 is a non-inverting,
*   full-swing copy of out. A source follower would stop node 3 a threshold
*   above VSS and leave MU1 too little gate drive to join node 1 within the
*   half-cycle.
* - Every PMOS sits in the row's NWell at VDD, MU0 and MU1 included, where the
*   thesis ties their wells to node 1. Cb is sized so that nodes 1 and 2 stay
*   within VDD + 0.3 V at every stress point and reach VDD - 0.1 V at tt and ss.
* - MU8, not in the thesis, is a weak keeper that holds node 2 at VDD while
*   out is low, so a 1 held on A keeps MU4 off once the boost has leaked away.
*   A 0 held on A needs no keeper, because M5 holds node 2 at the line's level.
* - The output inverter XIO has the sizes of the output stage of sg13g2_buf_1.
*
* NMOS fingers are at most 0.81u and PMOS fingers at most 1.22u, the row's
* finger widths.
.SUBCKT iv_lsrcv_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input stage
MD3 out A VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MU4 out n2 VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=2
M5 n2 VDD A VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=5

* Vddl
M2 VDD VDD vddl VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2

* boost
MPXIB nb out VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MNXIB nb out VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
MCB nb n2 nb VSS sg13_lv_nmos m=1 w=13.00u l=300.00n ng=17
MU0 n1 nb vddl VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MU1 n2 n3 n1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MU7 n3 nb VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MD6 n3 nb VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1

* keeper
MU8 n2 out VDD VDD sg13_lv_pmos m=1 w=0.15u l=2.00u ng=1

* output
MPXIO X out VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNXIO X out VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
