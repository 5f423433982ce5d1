// The LNTA converts the source EMF into the RF current envelope.
`timescale 1ps / 1fs

module lnta (
  input  logic clock,
  input  logic reset,
  input  real  step_s,
  input  real  gm_s,                 // g1, A/V
  input  real  g3,                   // A/V^3, negative when it compresses
  input  real  half_bandwidth_hz,
  input  real  emf_re,
  input  real  emf_im,
  output real  current_re,
  output real  current_im
);
  localparam real PI = 3.14159265358979323846;

  real magnitude_squared;
  real drive_re, drive_im;
  real decay;

  // IN-BAND CUBIC
  // The envelope of g1 v + g3 v^3 about the LO is g1 x + (3/4) g3 |x|^2 x.
  assign magnitude_squared = emf_re * emf_re + emf_im * emf_im;
  assign drive_re = (gm_s + 0.75 * g3 * magnitude_squared) * emf_re;
  assign drive_im = (gm_s + 0.75 * g3 * magnitude_squared) * emf_im;

  // ROLL-OFF ABOUT THE LO
  // Exact over one step for a drive held across it.
  assign decay = $exp(-2.0 * PI * half_bandwidth_hz * step_s);

  always @(posedge clock) begin
    if (reset) begin
      current_re <= 0.0;
      current_im <= 0.0;
    end else begin
      current_re <= decay * current_re + (1.0 - decay) * drive_re;
      current_im <= decay * current_im + (1.0 - decay) * drive_im;
    end
  end
endmodule
