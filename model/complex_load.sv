// The TIAs and the complex Gm-C load act as one first-order complex pole per trim code.
`timescale 1ps / 1fs

module complex_load (
  input  logic clock,
  input  logic reset,
  input  real  step_s,
  input  int   code,
  input  real  centre_hz [8],          // g_IM / (2 pi C)
  input  real  half_bandwidth_hz [8],  // (g_RE - g_NEG) / (2 pi C)
  input  real  zt_ohm [8],             // v_diff / i_d at the centre
  input  real  current_i,
  input  real  current_q,
  output real  voltage_i,
  output real  voltage_q
);
  localparam real PI = 3.14159265358979323846;

  real sigma, omega, zt;
  real decay_re, decay_im;
  real input_re, input_im;
  real drive_re, drive_im;
  real state_re, state_im;

  // POLE OF THE SELECTED CODE
  assign sigma = 2.0 * PI * half_bandwidth_hz[code];
  assign omega = 2.0 * PI * centre_hz[code];
  assign zt = zt_ohm[code];

  // EXACT STEP
  // In the frame y = v_I - j v_Q, u = i_I - j i_Q the wanted sequence (Q leading I) is a positive
  // frequency, and dy/dt = p y + sigma zt u with p = -sigma + j omega. With u held over the step,
  // y' = a y + b u with the decay a = exp(p dt) and the drive b = sigma zt (a - 1) / p.
  assign decay_re = $exp(-sigma * step_s) * $cos(omega * step_s);
  assign decay_im = $exp(-sigma * step_s) * $sin(omega * step_s);
  assign drive_re = sigma * zt * (-(decay_re - 1.0) * sigma + decay_im * omega) / (sigma * sigma + omega * omega);
  assign drive_im = sigma * zt * (-(decay_re - 1.0) * omega - decay_im * sigma) / (sigma * sigma + omega * omega);

  assign input_re = current_i;
  assign input_im = -current_q;

  always @(posedge clock) begin
    if (reset) begin
      state_re <= 0.0;
      state_im <= 0.0;
    end else begin
      state_re <= decay_re * state_re - decay_im * state_im + drive_re * input_re - drive_im * input_im;
      state_im <= decay_re * state_im + decay_im * state_re + drive_re * input_im + drive_im * input_re;
    end
  end

  // OUTPUTS
  assign voltage_i = state_re;
  assign voltage_q = -state_im;
endmodule
