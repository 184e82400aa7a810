* ----------------------------------------------------------------------------
* msdff_1.cdl     master-slave bit with MUX scan, Fig. 1
* ----------------------------------------------------------------------------
.SUBCKT msdff_1 D SI SE CK Q VDD VSS
*.PININFO D:I SI:I SE:I CK:I Q:O VDD:B VSS:B

* Clock inverter, ckb = !CK
MN0 ckb CK VSS VSS sg13_lv_nmos m=2 w=0.58u l=0.13u ng=1
MP0 ckb CK VDD VDD sg13_lv_pmos m=2 w=0.90u l=0.13u ng=1

* SE inverter
MN1 SEb SE VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP1 SEb SE VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G1 scan multiplexer, m0 = !(SE ? SI : D) while CK is low
MN2 xd SEb VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN3 k D xd VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN4 xs SE VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN5 k SI xs VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN6 m0 ckb k VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP2 yp SE VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP3 yp SI VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP4 zp D yp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP5 zp SEb yp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP6 m0 CK zp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G2 master forward inverter
MN7 m1 m0 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP7 m1 m0 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G6 master feedback, driving m0 while CK is high
MN8 fn CK VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN9 m0 m1 fn VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP8 fp ckb VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP9 m0 m1 fp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G3 slave input, s0 = !m1 while CK is high, two legs on each side
MN10 tn m1 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN11 s0 CK tn VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN12 tn2 m1 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN13 s0 CK tn2 VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP10 tp m1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP11 s0 ckb tp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP12 tq m1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP13 s0 ckb tq VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G7 slave forward inverter
MN14 s1 s0 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP14 s1 s0 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* G8 slave feedback, driving s0 while CK is low
MN15 bn s1 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN16 s0 ckb bn VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP15 bp s1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP16 s0 CK bp VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1

* Output inverter, two fingers each side
MN17 Q s0 VSS VSS sg13_lv_nmos m=2 w=0.58u l=0.13u ng=1
MP17 Q s0 VDD VDD sg13_lv_pmos m=2 w=0.90u l=0.13u ng=1
.ENDS msdff_1
