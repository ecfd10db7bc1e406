* iv_lsdrv_4 schematic

* Low-swing driver rebuilt from the mj-driver of the thesis "Contributions to
* the CMOS design of drivers and logic-level restorers in high-performance
* systems and interconnects" (chapter 3, sections 3.2 and 3.3, table 3.1), for
* SG13G2 at 1.2 V. Device names are the thesis's. Widths are re-sized by
* ngspice runs (study/iv_lsdrv_4.tcl), and ng keeps every finger at or below
* 1.22u (PMOS) and 0.81u (NMOS), the row's finger widths.
*
* The figure of the thesis is not part of its text, so the wiring follows the
* prose of section 3.3:
*   ou1 = od1 = not A (XIM1, XIM2), of1 = not X (XIF1)
*   ou3 = nand(A, of1) (MU0 to MU3), ou2 = not ou3 (MU4, MU5)
*   od3 = nor(A, of1) (MD0 to MD3), od2 = not od3 (MD4, MD5)
* ou2 is high, and od2 low, only from the input edge until X has crossed the
* threshold of XIF1. MU7 and MD7 then pull the gates of MU10 and MD10 to the
* far rail. MU11 (gate ou1) and MD11 (gate od1) join each output gate to X
* while its level is held, so that MU10 and MD10 are diode-connected.
* MU8 and MD8 take their gate from A, because the prose leaves it open and
* the gate must turn off MU10 and MD10 for exactly the half-cycle in which
* the other pair holds X.
*
* MU7 is kept narrow against MU11, and MD7 against MD11. While the boost is
* on, the clamp switch holds the output gate close to X once X is high, so
* the output device turns itself off at the clamp level and X does not
* overshoot it. Every wide device keeps its ng, because a single-finger
* clamp switch restores the output gate too slowly and X then overshoots.
*
* MU12 and MD12 are not in the thesis. They bias the clamp that holds X, with
* 0.2 uA to 4 uA over the corners (study/iv_lsdrv_4.tcl), so that a line that idles keeps its level (a bare
* 4u diode discharges 1 pF to 0.12 V in 35 us). The current counts in the
* cell's leakage.
.SUBCKT iv_lsdrv_4 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input inverters
MPXIM1 ou1 A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=2
MNXIM1 ou1 A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MPXIM2 od1 A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=2
MNXIM2 od1 A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2

* feedback inverter
MPXIF1 of1 X VDD VDD sg13_lv_pmos m=1 w=4.00u l=130.00n ng=4
MNXIF1 of1 X VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3

* up path
MU0 ou3 A mu01 VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MU1 mu01 of1 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MU2 ou3 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MU3 ou3 of1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MU4 ou2 ou3 VDD VDD sg13_lv_pmos m=1 w=4.00u l=130.00n ng=4
MU5 ou2 ou3 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MU7 ou4 ou2 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MU8 ou4 A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=2
MU10 X ou4 VDD VDD sg13_lv_pmos m=1 w=120.00u l=130.00n ng=99
MU11 ou4 ou1 X VDD sg13_lv_pmos m=1 w=30.00u l=130.00n ng=25
MU12 X A VDD VDD sg13_lv_pmos m=1 w=0.15u l=10.00u ng=1

* down path
MD0 md01 A VDD VDD sg13_lv_pmos m=1 w=4.00u l=130.00n ng=4
MD1 od3 of1 md01 VDD sg13_lv_pmos m=1 w=4.00u l=130.00n ng=4
MD2 od3 A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MD3 od3 of1 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MD4 od2 od3 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MD5 od2 od3 VDD VDD sg13_lv_pmos m=1 w=4.00u l=130.00n ng=4
MD7 od4 od2 VDD VDD sg13_lv_pmos m=1 w=4.00u l=130.00n ng=4
MD8 od4 A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MD10 X od4 VSS VSS sg13_lv_nmos m=1 w=60.00u l=130.00n ng=75
MD11 od4 od1 X VSS sg13_lv_nmos m=1 w=15.00u l=130.00n ng=19
MD12 X A VSS VSS sg13_lv_nmos m=1 w=0.15u l=10.00u ng=1
.ENDS
