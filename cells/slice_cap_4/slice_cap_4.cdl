* ----------------------------------------------------------------------------
* slice_cap_4.cdl     decap fill of 4 sites
* ----------------------------------------------------------------------------
.SUBCKT slice_cap_4 VDD VSS
*.PININFO VDD:B VSS:B

* Decap fingers
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.58u l=1.00u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=0.90u l=1.00u ng=1
.ENDS slice_cap_4
