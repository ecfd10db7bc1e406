* Buffers and broken subcircuits for the netlist readers

* Output stage on X as drain and as source, one with a multiplier
.subckt study_buf X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u m=3
XP1 VDD net1 X VDD sg13_lv_pmos ad=0.2p w=1500n l=0.13u
XP2 X net1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
.ends

* The same buffer as CDL, with continued cards and a resistor on X
.SUBCKT study_cdl x a vdd
+ vss
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 a vss vss sg13_lv_nmos m=1 w=1u l=130.00n ng=1
MN1 x net1 vss vss sg13_lv_nmos m=2
+ w=3u l=130.00n ng=4
MP1 x net1 vdd vdd sg13_lv_pmos m=1 w=4.5u
+ l=130.00n ng=4
RX x vss 1meg
.ENDS

* Output split into sub-nodes, as rc extraction leaves it
.subckt study_extracted X A VDD VSS
X0 X__label0xt1 net1 VSS__label1xt0 VSS sg13_lv_nmos w=0.81u l=0.13u
X1 X__label0xt2 net1 VDD__label2xt0 VDD sg13_lv_pmos w=1.22u l=0.13u
Rw0 X X__label0xt1 3.2
Rw1 X X__label0xt2 3.4
.ends study_extracted

.subckt study_params X A VDD VSS params: size=1
XN1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt study_hierarchy X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=1u l=0.13u
Xstage X net1 VDD VSS study_buf
.ends

.subckt study_garbled X A VDD VSS
XN1 X A VSS VSS sg13_lv_nmos w=2.0q l=0.13u
.ends

.subckt study_no_width X A VDD VSS
XN1 X A VSS VSS sg13_lv_nmos l=0.13u
.ends

.subckt study_three_nodes X A VSS
XN1 X A VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt study_unknown_model X A VDD VSS
MN1 X A VSS VSS nch w=1u l=0.13u
.ends

.subckt study_open X A VDD VSS
XN1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
