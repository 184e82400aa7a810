* ----------------------------------------------------------------------------
* plsdff_1_continued.spice     plsdff_1 ports over continuation lines
* ----------------------------------------------------------------------------
.subckt plsdff_1 D SI SE
* the pulse pair
+ P Pb
+ Q VDD VSS
.ends plsdff_1
