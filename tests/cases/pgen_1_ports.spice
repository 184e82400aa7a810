* ----------------------------------------------------------------------------
* pgen_1_ports.spice     empty pgen_1 with the schematic's port order
* ----------------------------------------------------------------------------
.subckt pgen_1 CK P Pb VDD VSS
.ends pgen_1
