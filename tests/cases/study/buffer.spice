* Two-stage buffer for the study tests
.subckt study_buf X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u m=3
XP1 VDD net1 X VDD sg13_lv_pmos ad=0.2p w=1500n l=0.13u
XP2 X net1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
.ends

.subckt study_garbled X A VDD VSS
XN1 X A VSS VSS sg13_lv_nmos w=2.0q l=0.13u
.ends
