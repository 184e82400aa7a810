* ----------------------------------------------------------------------------
* plsdff_1.cdl     pulse-latch bit with MUX scan, Fig. 2
* ----------------------------------------------------------------------------
.SUBCKT plsdff_1 D SI SE P Pb Q VDD VSS
*.PININFO D:I SI:I SE:I P:I Pb:I Q:O VDD:B VSS:B

* G2 SE inverter
MN0 SEb SE VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP0 SEb SE VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G1 scan multiplexer, n0 = !(SE ? SI : D)
MN1 xd D VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN2 n0 SEb xd VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN3 xs SE n0 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN4 VSS SI xs VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP1 yp D VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP2 VDD SEb yp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP3 n0 SE yp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP4 yp SI n0 VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G3 pass gate, open while P is high
MN7 n0 P n1 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP5 n1 Pb n0 VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G5 clocked feedback inverter, driving n1 while P is low
MN5 zn Pb VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN6 n1 n2 zn VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP6 wp n2 n1 VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP7 VDD P wp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G4 forward inverter
MN8 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP8 n2 n1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G6 output inverter
MN9 Q n1 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP9 Q n1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS plsdff_1
