* ----------------------------------------------------------------------------
* plsdff_1_upper.spice     plsdff_1 written in upper case
* ----------------------------------------------------------------------------
.SUBCKT PLSDFF_1 D SI SE P PB Q VDD VSS
.ENDS PLSDFF_1
