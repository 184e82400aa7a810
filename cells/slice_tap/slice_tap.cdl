* ----------------------------------------------------------------------------
* slice_tap.cdl     well ties and decap closing each slice
* ----------------------------------------------------------------------------
.SUBCKT slice_tap VDD VSS
*.PININFO VDD:B VSS:B

* Decap fingers
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.50u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.50u ng=1
.ENDS slice_tap
