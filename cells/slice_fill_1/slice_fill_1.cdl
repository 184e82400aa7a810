* ----------------------------------------------------------------------------
* slice_fill_1.cdl     fill of 1 site with rails only
* ----------------------------------------------------------------------------
.SUBCKT slice_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS slice_fill_1
