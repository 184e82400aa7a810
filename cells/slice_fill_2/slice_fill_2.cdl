* ----------------------------------------------------------------------------
* slice_fill_2.cdl     fill of 2 sites with rails only
* ----------------------------------------------------------------------------
.SUBCKT slice_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS slice_fill_2
