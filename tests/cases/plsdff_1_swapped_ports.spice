* ----------------------------------------------------------------------------
* plsdff_1_swapped_ports.spice     empty plsdff_1 with D and SI swapped
* ----------------------------------------------------------------------------
.subckt plsdff_1 SI D SE P Pb Q VDD VSS
.ends plsdff_1
