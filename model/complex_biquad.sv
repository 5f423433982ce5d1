// The second-order complex stage acts as two cascaded complex poles and a gain per trim code.
`timescale 1ps / 1fs

module complex_biquad (
  input  logic clock,
  input  logic reset,
  input  real  step_s,
  input  int   code,
  input  real  pole1_centre_hz [8],
  input  real  pole1_half_bandwidth_hz [8],
  input  real  pole2_centre_hz [8],
  input  real  pole2_half_bandwidth_hz [8],
  input  real  gain_re [8],                 // K of K / ((1 + j (f - f1) / B1) (1 + j (f - f2) / B2))
  input  real  gain_im [8],
  input  real  voltage_in_i,
  input  real  voltage_in_q,
  output real  voltage_i,
  output real  voltage_q
);
  real input_re, input_im;
  real drive_re, drive_im;
  real middle_re, middle_im;
  real output_re, output_im;

  // GAIN
  // Frame y = v_I - j v_Q, as in the load.
  assign input_re = voltage_in_i;
  assign input_im = -voltage_in_q;
  assign drive_re = gain_re[code] * input_re - gain_im[code] * input_im;
  assign drive_im = gain_re[code] * input_im + gain_im[code] * input_re;

  // POLES
  complex_pole_section pole1 (
    .clock(clock), .reset(reset), .step_s(step_s),
    .centre_hz(pole1_centre_hz[code]), .half_bandwidth_hz(pole1_half_bandwidth_hz[code]),
    .input_re(drive_re), .input_im(drive_im),
    .output_re(middle_re), .output_im(middle_im)
  );

  complex_pole_section pole2 (
    .clock(clock), .reset(reset), .step_s(step_s),
    .centre_hz(pole2_centre_hz[code]), .half_bandwidth_hz(pole2_half_bandwidth_hz[code]),
    .input_re(middle_re), .input_im(middle_im),
    .output_re(output_re), .output_im(output_im)
  );

  // OUTPUTS
  assign voltage_i = output_re;
  assign voltage_q = -output_im;
endmodule

// One complex pole of unit gain at its centre, exact over a step for an input held across it.
module complex_pole_section (
  input  logic clock,
  input  logic reset,
  input  real  step_s,
  input  real  centre_hz,
  input  real  half_bandwidth_hz,
  input  real  input_re,
  input  real  input_im,
  output real  output_re,
  output real  output_im
);
  localparam real PI = 3.14159265358979323846;

  real sigma, omega;
  real decay_re, decay_im;
  real drive_re, drive_im;

  // EXACT STEP
  // dy/dt = p y + sigma u with p = -sigma + j omega, so y' = a y + b u with a = exp(p dt) and
  // b = sigma (a - 1) / p.
  assign sigma = 2.0 * PI * half_bandwidth_hz;
  assign omega = 2.0 * PI * centre_hz;
  assign decay_re = $exp(-sigma * step_s) * $cos(omega * step_s);
  assign decay_im = $exp(-sigma * step_s) * $sin(omega * step_s);
  assign drive_re = sigma * (-(decay_re - 1.0) * sigma + decay_im * omega) / (sigma * sigma + omega * omega);
  assign drive_im = sigma * (-(decay_re - 1.0) * omega - decay_im * sigma) / (sigma * sigma + omega * omega);

  always @(posedge clock) begin
    if (reset) begin
      output_re <= 0.0;
      output_im <= 0.0;
    end else begin
      output_re <= decay_re * output_re - decay_im * output_im + drive_re * input_re - drive_im * input_im;
      output_im <= decay_re * output_im + decay_im * output_re + drive_re * input_im + drive_im * input_re;
    end
  end
endmodule
