* iv_bufsl_8 schematic

* Buffer with a sleep input, X = A and not SLEEP, of own design for SG13G2 at
* 1.2 V. The output stage copies sg13g2_buf_8 (5.92u NMOS and 8.96u PMOS in 8
* fingers each), and the sources of its PMOS sit on vvdd, which the
* sg13_hv_pmos header MH0 feeds from VDD. Fingers stay at or below 1.22u
* (PMOS) and 0.81u (NMOS), and every PMOS body is on VDD, the row's NWell.
*
* The header gate is sleep_b, which MPS1 and MNS1 drive from the ungated VDD,
* so it swings rail to rail. Awake it sits at VSS and the header has
* |VGS| = VDD. Asleep it sits at VDD and the header is off with VGS = 0. The
* cell has no supply outside the rails, so the gate can't be driven below VSS
* for more current or above VDD for less leakage.
*
* The front end is a NAND of A and sleep_n on vvdd. The A device sits at the
* top of the stack, because the sleep_n device is on whenever the cell is
* awake and then keeps the middle node discharged. On entry to sleep MPG1
* pulls n1 up from the charge left on vvdd, so MN1 discharges X while the
* header turns off. Where vvdd sinks in standby, n1 follows it down and MN1
* no longer holds X, so MNP parks X at VSS from sleep_b.
*
* The rising header gate couples into vvdd through the gate-drain capacitance
* of MH0, and nothing discharges vvdd in standby, so vvdd is left above VDD
* after entry to sleep, with n1 following it, and both count as boosted nets
* of the stress rows. Without a capacitor on vvdd the stress bench put vvdd
* 0.35 V and n1 0.40 V above VDD at 1.32 V and -40 C, past the junction
* bound, so MCD, an sg13_hv_nmos capacitor of 96 um2 with its gate on vvdd,
* runs along the PWell half of the row under the header and past its east
* end, because a thick-oxide diffusion there can be only 0.44u tall. Its
* fingers are 2u long, so the channel follows a nanosecond edge, and its
* thick oxide adds no gate leakage to the standby figure. It holds vvdd
* within 0.09 V and n1 within 0.21 V of VDD there on the schematic. A
* discharge NMOS on vvdd would remove the lift too, but it raised the
* standby leakage at ss by 70%.
*
* Entering sleep with A low leaves ng01 floating, and the falling sleep_n
* pulls it to about -0.25 V through MNG1. With n1 lifted, MNG0 then sees
* 1.649 V across drain and source at ss, -40 C and 1.32 V on the schematic,
* just inside the 1.65 V rating. The layout keeps the sleep_n line away from
* the ng01 line for this reason.
*
* Only the sleep inverters sit on the ungated VDD, and in standby each leaks
* through one device, MPS0 and MNS1. At ss and 125 C a thin-oxide PMOS of
* 1.12u leaks about 0.4 nA, a fifth of what sg13g2_buf_8 leaks with A high,
* so MPS0 is an sg13_hv_pmos of one 0.65u finger in the header's ThickGateOx
* region, beside the header's VDD diffusion. It only lifts sleep_n on wake-up,
* which it does more slowly than a thin-oxide device would. MNS1 stays
* thin-oxide, because a thick-oxide NMOS would need a ThickGateOx region of
* its own in the PWell.
*
* Every other thin-oxide device sits below the header, but the diffusions of
* their PMOS stay reverse biased to the NWell at VDD, and at 125 C that junction
* current is a large part of the standby leakage. A wider header is faster but
* leaks more, so the header study (study/iv_bufsl_8.tcl) sets the width
* against both, and its bench resizes this one line. MH0 is 120u, the widest
* header of the study whose mean standby leakage at ss stays within 90% of that
* of sg13g2_buf_8, and its rise delay at 1 pF is then about 1.5 times that of
* an ideal header. It has the least length of a 3.3 V PFET (Gat.a4, 0.40u)
* and fingers of at most 0.65u, the height that the row's NWell leaves for
* ThickGateOx (NW.c1, TGO.b and TGO.c).
.SUBCKT iv_bufsl_8 X A SLEEP VDD VSS
*.PININFO A:I SLEEP:I X:O VDD:B VSS:B

* sleep inverters
MPS0 sleep_n SLEEP VDD VDD sg13_hv_pmos m=1 w=0.65u l=400.00n ng=1
MNS0 sleep_n SLEEP VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MPS1 sleep_b sleep_n VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNS1 sleep_b sleep_n VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1

* gating front end
MPG0 n1 A vvdd VDD sg13_lv_pmos m=1 w=3.36u l=130.00n ng=3
MPG1 n1 sleep_n vvdd VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNG0 n1 A ng01 VSS sg13_lv_nmos m=1 w=4.44u l=130.00n ng=6
MNG1 ng01 sleep_n VSS VSS sg13_lv_nmos m=1 w=4.44u l=130.00n ng=6

* output stage
MP1 X n1 vvdd VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=8
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=8

* header
MH0 vvdd sleep_b VDD VDD sg13_hv_pmos m=1 w=120.00u l=400.00n ng=185

* parking
MNP X sleep_b VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1

* vvdd capacitor
MCD VSS vvdd VSS VSS sg13_hv_nmos m=1 w=48.00u l=2.00u ng=60
.ENDS
