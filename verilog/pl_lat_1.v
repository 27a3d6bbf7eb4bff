// Pulsed latch, transparent while P is high.
`timescale 1ns/1ps
`celldefine
module pl_lat_1 (D, P, Q);
  input D, P;
  output Q;
  reg Q;

  always @(D or P)
    if (P) Q = D;
endmodule
`endcelldefine
