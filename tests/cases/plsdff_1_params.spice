* ----------------------------------------------------------------------------
* plsdff_1_params.spice     plsdff_1 with a parameter after its ports
* ----------------------------------------------------------------------------
.subckt plsdff_1 D SI SE P Pb Q VDD VSS
+ params: load=5f
.ends plsdff_1
