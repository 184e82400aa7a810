* ----------------------------------------------------------------------------
* pgen_1.cdl     shared pulse generator for eight bits, Fig. 2
* ----------------------------------------------------------------------------
.SUBCKT pgen_1 CK P Pb VDD VSS
*.PININFO CK:I P:O Pb:O VDD:B VSS:B

* P1 precharge of pre while CK is low
MP1 pre CK VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* N1 evaluate, pulls pre low once the chain has seen the pulse
MN1 pre fb VSS VSS sg13_lv_nmos m=2 w=0.58u l=0.13u ng=1

* G7 NAND of CK and pre, two legs
MN7A pn CK n7a VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN7B n7a pre VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN7C pn CK n7b VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN7D n7b pre VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP7A pn CK VDD VDD sg13_lv_pmos m=2 w=0.90u l=0.13u ng=1
MP7B pn pre VDD VDD sg13_lv_pmos m=5 w=0.90u l=0.13u ng=1

* G8 P driver
MN8 P pn VSS VSS sg13_lv_nmos m=3 w=0.58u l=0.13u ng=1
MP8 P pn VDD VDD sg13_lv_pmos m=3 w=0.90u l=0.13u ng=1

* G10 copy of G8 off the spine, feeds the chain and G11's pull-down
MN10 pc pn VSS VSS sg13_lv_nmos m=5 w=0.58u l=0.13u ng=1
MP10 pc pn VDD VDD sg13_lv_pmos m=5 w=0.90u l=0.13u ng=1

* G11 Pb driver, pulled down by pc and pulled up by CK or pre as in a NAND,
* so Pb rises when pre falls without waiting for pc
MN11 Pb pc VSS VSS sg13_lv_nmos m=6 w=0.58u l=0.13u ng=1
MP11A Pb CK VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP11B Pb pre VDD VDD sg13_lv_pmos m=5 w=0.90u l=0.13u ng=1

* Delay chain, first inverter
MN12 d1 pc VSS VSS sg13_lv_nmos m=2 w=0.58u l=0.13u ng=1
MP12 d1 pc VDD VDD sg13_lv_pmos m=2 w=0.90u l=0.13u ng=1

* Delay chain, second inverter, drives N1
MN13 fb d1 VSS VSS sg13_lv_nmos m=2 w=0.58u l=0.13u ng=1
MP13 fb d1 VDD VDD sg13_lv_pmos m=2 w=0.90u l=0.13u ng=1

* G9 keeper inverter
MN9 preb pre VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP9 preb pre VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* N3 and N2 keeper pull-down, holds pre low for the rest of CK high
MN3 pre preb k1 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN2 k1 CK VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
.ENDS pgen_1
