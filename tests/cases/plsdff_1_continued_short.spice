* ----------------------------------------------------------------------------
* plsdff_1_continued_short.spice     continued plsdff_1 without VSS
* ----------------------------------------------------------------------------
.subckt plsdff_1 D SI SE
+ P Pb
+ Q VDD
.ends plsdff_1
