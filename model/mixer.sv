// The four-phase 25 % passive mixer splits the RF current envelope into I and Q currents.
`timescale 1ps / 1fs

module mixer (
  input  real conversion,            // i_d per RF current, sqrt(2)/(2 pi) when ideal
  input  real if_share,              // share of i_d that enters the TIA, the rest circulates in the ring
  input  real rf_re,
  input  real rf_im,
  output real current_i,
  output real current_q
);
  // A tone above the LO, rf = exp(j w t), gives i_I = cos(w t) and i_Q = -sin(w t), so Q leads I.
  assign current_i = conversion * if_share * rf_re;
  assign current_q = -conversion * if_share * rf_im;
endmodule
