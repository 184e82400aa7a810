// ----------------------------------------------------------------------------
// plsdff_1.v     latch model of the pulse bit, open while P is high
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module plsdff_1 (D, SI, SE, P, Pb, Q);
  input  D, SI, SE, P, Pb;
  output Q;
  reg    Q;

  // Pb is the complement of P in every legal state, so the model reads P alone.
  always @(P or D or SI or SE)
    if (P) Q <= SE ? SI : D;
endmodule
