* ----------------------------------------------------------------------------
* plsdff_1.cdl     pulse-latch bit with MUX scan, Fig. 2
* ----------------------------------------------------------------------------
.SUBCKT plsdff_1 D SI SE P Pb Q VDD VSS
*.PININFO D:I SI:I SE:I P:I Pb:I Q:O VDD:B VSS:B

* G2 SE inverter
MN0 SEb SE VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP0 SEb SE VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G1 scan multiplexer, n0 = !(SE ? SI : D), three legs of each stack
MN1A xd1 D VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN2A n0 SEb xd1 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN1B xd2 D VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN2B n0 SEb xd2 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN1C xd3 D VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN2C n0 SEb xd3 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN3A xs1 SE n0 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN4A VSS SI xs1 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN3B xs2 SE n0 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN4B VSS SI xs2 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN3C xs3 SE n0 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN4C VSS SI xs3 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP1 yp D VDD VDD sg13_lv_pmos m=3 w=0.90u l=0.13u ng=1
MP2 VDD SEb yp VDD sg13_lv_pmos m=3 w=0.90u l=0.13u ng=1
MP3 n0 SE yp VDD sg13_lv_pmos m=3 w=0.90u l=0.13u ng=1
MP4 yp SI n0 VDD sg13_lv_pmos m=3 w=0.90u l=0.13u ng=1

* G3 pass gate, open while P is high
MN7 n0 P n1 VSS sg13_lv_nmos m=3 w=0.58u l=0.13u ng=1
MP5 n1 Pb n0 VDD sg13_lv_pmos m=3 w=0.90u l=0.13u ng=1

* G5 clocked feedback inverter, driving n1 while P is low
MN5 zn Pb VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN6 n1 n2 zn VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP6 wp n2 n1 VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP7 VDD P wp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G4 forward inverter
MN8 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP8 n2 n1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G6 output inverter, one N finger more than P so Q rises and falls alike
MN9 Q n1 VSS VSS sg13_lv_nmos m=3 w=0.58u l=0.13u ng=1
MP9 Q n1 VDD VDD sg13_lv_pmos m=2 w=0.90u l=0.13u ng=1
.ENDS plsdff_1
