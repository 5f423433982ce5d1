// The TIA input adds a third-order term to one differential current.
`timescale 1ps / 1fs

module tia (
  input  real c3,                    // 1/A^2
  input  real current_in,
  output real current_out
);
  assign current_out = current_in + c3 * current_in * current_in * current_in;
endmodule
