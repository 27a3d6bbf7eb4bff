// Pulse generator, one pulse on P for each rising edge of CLK.
`timescale 1ns/1ps
`celldefine
module pl_pgen_1 (CLK, P);
  input CLK;
  output P;

  // Typical pulse width at the pin, from the delay chain of the layout
  parameter real WIDTH = 0.18;

  reg late;
  initial late = 1'b0;
  always @(CLK) late <= #(WIDTH) CLK;

  assign P = CLK & ~late;
endmodule
`endcelldefine
