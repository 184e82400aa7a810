* ----------------------------------------------------------------------------
* plsdff_1_ports.spice     empty plsdff_1 with the schematic's port order
* ----------------------------------------------------------------------------
.subckt plsdff_1 D SI SE P Pb Q VDD VSS
.ends plsdff_1
