// ----------------------------------------------------------------------------
// msdff_1.v     rising-edge model of the master-slave bit
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module msdff_1 (D, SI, SE, CK, Q);
  input  D, SI, SE, CK;
  output Q;
  reg    Q;

  always @(posedge CK)
    Q <= SE ? SI : D;
endmodule
