// The receiver chains the LNTA, the mixer, both TIAs, the complex load and the second-order stage.
`timescale 1ps / 1fs

module receiver (
  input  logic clock,
  input  logic reset,
  input  real  step_s,
  input  int   code,
  input  real  lnta_gm_s,
  input  real  lnta_g3,
  input  real  lnta_half_bandwidth_hz,
  input  real  mixer_conversion,
  input  real  mixer_if_share,
  input  real  tia_c3,
  input  real  load_centre_hz [8],
  input  real  load_half_bandwidth_hz [8],
  input  real  load_zt_ohm [8],
  input  real  stage_pole1_centre_hz [8],
  input  real  stage_pole1_half_bandwidth_hz [8],
  input  real  stage_pole2_centre_hz [8],
  input  real  stage_pole2_half_bandwidth_hz [8],
  input  real  stage_gain_re [8],
  input  real  stage_gain_im [8],
  input  real  emf_re,
  input  real  emf_im,
  output real  first_voltage_i,      // the load's outputs, the stage's inputs
  output real  first_voltage_q,
  output real  voltage_i,
  output real  voltage_q
);
  real rf_re, rf_im;
  real mixer_i, mixer_q;
  real tia_i, tia_q;

  lnta front (
    .clock(clock), .reset(reset), .step_s(step_s),
    .gm_s(lnta_gm_s), .g3(lnta_g3), .half_bandwidth_hz(lnta_half_bandwidth_hz),
    .emf_re(emf_re), .emf_im(emf_im),
    .current_re(rf_re), .current_im(rf_im)
  );

  mixer switches (
    .conversion(mixer_conversion), .if_share(mixer_if_share),
    .rf_re(rf_re), .rf_im(rf_im),
    .current_i(mixer_i), .current_q(mixer_q)
  );

  tia tia_in_phase (.c3(tia_c3), .current_in(mixer_i), .current_out(tia_i));
  tia tia_quadrature (.c3(tia_c3), .current_in(mixer_q), .current_out(tia_q));

  complex_load load (
    .clock(clock), .reset(reset), .step_s(step_s), .code(code),
    .centre_hz(load_centre_hz), .half_bandwidth_hz(load_half_bandwidth_hz), .zt_ohm(load_zt_ohm),
    .current_i(tia_i), .current_q(tia_q),
    .voltage_i(first_voltage_i), .voltage_q(first_voltage_q)
  );

  complex_biquad stage (
    .clock(clock), .reset(reset), .step_s(step_s), .code(code),
    .pole1_centre_hz(stage_pole1_centre_hz), .pole1_half_bandwidth_hz(stage_pole1_half_bandwidth_hz),
    .pole2_centre_hz(stage_pole2_centre_hz), .pole2_half_bandwidth_hz(stage_pole2_half_bandwidth_hz),
    .gain_re(stage_gain_re), .gain_im(stage_gain_im),
    .voltage_in_i(first_voltage_i), .voltage_in_q(first_voltage_q),
    .voltage_i(voltage_i), .voltage_q(voltage_q)
  );
endmodule
