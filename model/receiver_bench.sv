// The bench reads the model's parameters, drives tones and prints figures or records.
`timescale 1ps / 1fs

module receiver_bench;
  parameter real step_s = 1e-10;                 // products of the two tones reach about 600 MHz
  parameter real sweep_step_s = 1e-9;            // the sweep carries nothing above 4 MHz
  parameter real window_s = 1e-6;                // whole periods of 2, 100 and 198 MHz
  parameter real sweep_window_s = 4e-6;          // whole periods of every 0.25 MHz offset
  parameter real settle_time_constants = 10.0;
  parameter real if_hz = 2e6;
  parameter real near_tone_hz = 100e6;
  parameter real far_tone_hz = 198e6;
  parameter real small_tone_dbm = -100.0;
  parameter real two_tone_dbm = -40.0;
  // Turning the two tones on leaves about 1e-7 of a tone at 2 MHz after ten time constants, so a
  // product below this share of a tone, referred to the input, is not read.
  parameter real product_floor = 1e-6;

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real REFERENCE_K = 290.0;
  localparam real SOURCE_OHM = 50.0;
  localparam int SCALAR_COUNT = 10;
  localparam int PER_CODE_COUNT = 9;
  localparam int PARAMETER_COUNT = SCALAR_COUNT + PER_CODE_COUNT * 8;
  localparam int TOKEN_LIMIT = 1000;

  // MODEL PARAMETERS
  real lnta_gm_s, lnta_half_bandwidth_hz, lnta_g3, lnta_noise_v2hz;
  real mixer_conversion, mixer_if_share, tia_c3, baseband_noise_a2hz, temperature_k;
  real load_centre_hz [8];
  real load_half_bandwidth_hz [8];
  real load_zt_ohm [8];
  real stage_pole1_centre_hz [8];
  real stage_pole1_half_bandwidth_hz [8];
  real stage_pole2_centre_hz [8];
  real stage_pole2_half_bandwidth_hz [8];
  real stage_gain_re [8];
  real stage_gain_im [8];
  int trimmed_code;

  // RECEIVER
  logic clock = 1'b0;
  logic reset = 1'b1;
  int code = 0;
  real emf_re = 0.0;
  real emf_im = 0.0;
  real first_voltage_i, first_voltage_q;
  real voltage_i, voltage_q;
  real time_step_s = step_s;

  receiver dut (
    .clock(clock), .reset(reset), .step_s(time_step_s), .code(code),
    .lnta_gm_s(lnta_gm_s), .lnta_g3(lnta_g3), .lnta_half_bandwidth_hz(lnta_half_bandwidth_hz),
    .mixer_conversion(mixer_conversion), .mixer_if_share(mixer_if_share), .tia_c3(tia_c3),
    .load_centre_hz(load_centre_hz), .load_half_bandwidth_hz(load_half_bandwidth_hz),
    .load_zt_ohm(load_zt_ohm),
    .stage_pole1_centre_hz(stage_pole1_centre_hz), .stage_pole1_half_bandwidth_hz(stage_pole1_half_bandwidth_hz),
    .stage_pole2_centre_hz(stage_pole2_centre_hz), .stage_pole2_half_bandwidth_hz(stage_pole2_half_bandwidth_hz),
    .stage_gain_re(stage_gain_re), .stage_gain_im(stage_gain_im),
    .emf_re(emf_re), .emf_im(emf_im),
    .first_voltage_i(first_voltage_i), .first_voltage_q(first_voltage_q),
    .voltage_i(voltage_i), .voltage_q(voltage_q)
  );

  // PARAMETER FILE
  // parameter_name and keep share one index for each name.
  string names [PARAMETER_COUNT];
  bit found [PARAMETER_COUNT];
  real code_value;

  // Kept out of line because Verilator unrolls the naming loop and would copy the whole case
  // into each of its 82 passes.
  function automatic string parameter_name(int index);
    /* verilator no_inline_task */
    string per_code [PER_CODE_COUNT];
    per_code[0] = "load_centre_hz_";
    per_code[1] = "load_half_bandwidth_hz_";
    per_code[2] = "load_zt_ohm_";
    per_code[3] = "stage_pole1_centre_hz_";
    per_code[4] = "stage_pole1_half_bandwidth_hz_";
    per_code[5] = "stage_pole2_centre_hz_";
    per_code[6] = "stage_pole2_half_bandwidth_hz_";
    per_code[7] = "stage_gain_re_";
    per_code[8] = "stage_gain_im_";
    case (index)
      0: return "lnta_gm_s";
      1: return "lnta_half_bandwidth_hz";
      2: return "lnta_g3";
      3: return "lnta_noise_v2hz";
      4: return "mixer_conversion";
      5: return "tia_c3";
      6: return "baseband_noise_a2hz";
      7: return "code";
      8: return "temperature_k";
      9: return "mixer_if_share";
      default: return $sformatf("%s%0d", per_code[(index - SCALAR_COUNT) % PER_CODE_COUNT],
                                (index - SCALAR_COUNT) / PER_CODE_COUNT);
    endcase
  endfunction

  task automatic keep(int index, real value);
    int k;
    k = (index - SCALAR_COUNT) / PER_CODE_COUNT;
    case (index)
      0: lnta_gm_s = value;
      1: lnta_half_bandwidth_hz = value;
      2: lnta_g3 = value;
      3: lnta_noise_v2hz = value;
      4: mixer_conversion = value;
      5: tia_c3 = value;
      6: baseband_noise_a2hz = value;
      7: code_value = value;
      8: temperature_k = value;
      9: mixer_if_share = value;
      default:
        case ((index - SCALAR_COUNT) % PER_CODE_COUNT)
          0: load_centre_hz[k] = value;
          1: load_half_bandwidth_hz[k] = value;
          2: load_zt_ohm[k] = value;
          3: stage_pole1_centre_hz[k] = value;
          4: stage_pole1_half_bandwidth_hz[k] = value;
          5: stage_pole2_centre_hz[k] = value;
          6: stage_pole2_half_bandwidth_hz[k] = value;
          7: stage_gain_re[k] = value;
          default: stage_gain_im[k] = value;
        endcase
    endcase
  endtask

  function automatic int parameter_index(string name);
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if (name == names[index]) return index;
    return -1;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Accepts [sign] digits [. digits] [e [sign] digits] with at least one mantissa digit. $sscanf
  // alone would take "1.0x" as 1.0 in both simulators.
  function automatic bit is_number(string text);
    int position = 0;
    int mantissa_digits = 0;
    int exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      mantissa_digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  task automatic read_parameters(string path);
    int file, count, index;
    string name, text;
    real value;
    bit finished = 0;

    for (index = 0; index < PARAMETER_COUNT; index++) names[index] = parameter_name(index);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    for (int token = 0; token < TOKEN_LIMIT && !finished; token++) begin
      count = $fscanf(file, "%s %s", name, text);
      if (count <= 0) begin
        finished = 1;
      end else begin
        if (count != 2) $fatal(1, "%s: %s has no value", path, name);
        index = parameter_index(name);
        if (index < 0) $fatal(1, "%s: unknown parameter %s", path, name);
        if (found[index]) $fatal(1, "%s: %s is given twice", path, name);
        if (!is_number(text)) $fatal(1, "%s: %s has no number, '%s'", path, name, text);
        if ($sscanf(text, "%f", value) != 1) $fatal(1, "%s: cannot read %s from '%s'", path, name, text);
        keep(index, value);
        found[index] = 1;
      end
    end
    if (!finished) $fatal(1, "%s: more than %0d names", path, TOKEN_LIMIT);
    $fclose(file);

    for (index = 0; index < PARAMETER_COUNT; index++)
      if (!found[index]) $fatal(1, "%s: %s is missing", path, names[index]);

    // CHECKS
    if (code_value != $floor(code_value) || code_value < 0.0 || code_value > 7.0)
      $fatal(1, "%s: code %g is not 0 to 7", path, code_value);
    trimmed_code = $rtoi(code_value);
    if (lnta_gm_s <= 0.0 || mixer_conversion <= 0.0 || lnta_half_bandwidth_hz <= 0.0 || temperature_k <= 0.0)
      $fatal(1, "%s: lnta_gm_s, mixer_conversion, lnta_half_bandwidth_hz and temperature_k must be positive", path);
    if (mixer_if_share <= 0.0 || mixer_if_share > 1.01)
      $fatal(1, "%s: mixer_if_share must lie in (0, 1]", path);
    if (lnta_noise_v2hz < 0.0 || baseband_noise_a2hz < 0.0) $fatal(1, "%s: a noise density is negative", path);
    // A negative centre is a pole that turns the other way, which passes the image channel.
    for (int k = 0; k < 8; k++) begin
      if (load_half_bandwidth_hz[k] <= 0.0 || load_zt_ohm[k] <= 0.0)
        $fatal(1, "%s: the load of code %0d must have a positive half bandwidth and zt", path, k);
      if (stage_pole1_half_bandwidth_hz[k] <= 0.0 || stage_pole2_half_bandwidth_hz[k] <= 0.0)
        $fatal(1, "%s: the stage of code %0d must have positive half bandwidths", path, k);
      if (stage_gain_re[k] == 0.0 && stage_gain_im[k] == 0.0)
        $fatal(1, "%s: the stage of code %0d has no gain", path, k);
    end
  endtask

  // UNITS
  // A tone of EMF amplitude A from 50 ohm has an available power of A^2 / (8 * 50 ohm).
  function automatic real amplitude_of(real power_dbm);
    return $sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0 ** (power_dbm / 10.0));
  endfunction

  function automatic real dbm_of(real amplitude_squared);
    return 10.0 * $log10(amplitude_squared / (8.0 * SOURCE_OHM * 1e-3));
  endfunction

  // TIMING
  int settle_steps;

  function automatic int steps_of(real duration_s);
    return $rtoi(duration_s / time_step_s + 0.5);
  endfunction

  task automatic check_whole_periods(real frequency_hz, int window_steps);
    real periods;
    periods = frequency_hz * window_steps * time_step_s;
    if (periods - $floor(periods + 0.5) > 1e-6 || $floor(periods + 0.5) - periods > 1e-6)
      $fatal(1, "the window of %0d steps holds %g periods of %g Hz", window_steps, periods, frequency_hz);
  endtask

  // Sets the step and the settling time, which covers the slowest pole of every code.
  task automatic use_step(real new_step_s);
    real narrowest_hz;
    time_step_s = new_step_s;
    narrowest_hz = lnta_half_bandwidth_hz;
    for (int k = 0; k < 8; k++) begin
      if (load_half_bandwidth_hz[k] < narrowest_hz) narrowest_hz = load_half_bandwidth_hz[k];
      if (stage_pole1_half_bandwidth_hz[k] < narrowest_hz) narrowest_hz = stage_pole1_half_bandwidth_hz[k];
      if (stage_pole2_half_bandwidth_hz[k] < narrowest_hz) narrowest_hz = stage_pole2_half_bandwidth_hz[k];
    end
    settle_steps = $rtoi($ceil(settle_time_constants / (2.0 * PI * narrowest_hz) / time_step_s));
  endtask

  task automatic advance;
    #(time_step_s * 0.5e12) clock = 1'b1;
    #(time_step_s * 0.5e12) clock = 1'b0;
  endtask

  // TONE RUN
  // Two EMF tones at offsets first_hz and second_hz from the LO, from a reset state. After the
  // settling time a single-bin DFT at bin_hz gives the squared amplitude of each output, at the
  // IP's outputs and at the first stage's.
  task automatic measure(input real first_hz, input real first_amplitude, input real second_hz,
                         input real second_amplitude, input real bin_hz, input int window_steps,
                         output real power_i, output real power_q,
                         output real first_power_i, output real first_power_q);
    real time_s, angle;
    real sum_i_re, sum_i_im, sum_q_re, sum_q_im;
    real first_i_re, first_i_im, first_q_re, first_q_im;

    check_whole_periods(first_hz, window_steps);
    check_whole_periods(second_hz, window_steps);
    check_whole_periods(bin_hz, window_steps);
    reset = 1'b1;
    emf_re = 0.0;
    emf_im = 0.0;
    advance();
    reset = 1'b0;
    sum_i_re = 0.0;
    sum_i_im = 0.0;
    sum_q_re = 0.0;
    sum_q_im = 0.0;
    first_i_re = 0.0;
    first_i_im = 0.0;
    first_q_re = 0.0;
    first_q_im = 0.0;

    for (int n = 0; n < settle_steps + window_steps; n++) begin
      time_s = n * time_step_s;
      emf_re = first_amplitude * $cos(2.0 * PI * first_hz * time_s)
             + second_amplitude * $cos(2.0 * PI * second_hz * time_s);
      emf_im = first_amplitude * $sin(2.0 * PI * first_hz * time_s)
             + second_amplitude * $sin(2.0 * PI * second_hz * time_s);
      advance();
      if (n >= settle_steps) begin
        angle = 2.0 * PI * bin_hz * (time_s + time_step_s);
        sum_i_re = sum_i_re + voltage_i * $cos(angle);
        sum_i_im = sum_i_im - voltage_i * $sin(angle);
        sum_q_re = sum_q_re + voltage_q * $cos(angle);
        sum_q_im = sum_q_im - voltage_q * $sin(angle);
        first_i_re = first_i_re + first_voltage_i * $cos(angle);
        first_i_im = first_i_im - first_voltage_i * $sin(angle);
        first_q_re = first_q_re + first_voltage_q * $cos(angle);
        first_q_im = first_q_im - first_voltage_q * $sin(angle);
      end
    end

    power_i = (sum_i_re * sum_i_re + sum_i_im * sum_i_im) * (2.0 / window_steps) ** 2;
    power_q = (sum_q_re * sum_q_re + sum_q_im * sum_q_im) * (2.0 / window_steps) ** 2;
    first_power_i = (first_i_re * first_i_re + first_i_im * first_i_im) * (2.0 / window_steps) ** 2;
    first_power_q = (first_q_re * first_q_re + first_q_im * first_q_im) * (2.0 / window_steps) ** 2;
  endtask

  // I and Q output power per squared EMF amplitude, for a small tone at offset_hz; first_gain
  // is I plus Q at the first stage's outputs.
  task automatic small_signal(input real offset_hz, input int window_steps, output real gain_i, output real gain_q,
                              output real first_gain);
    real amplitude, power_i, power_q, first_power_i, first_power_q;
    amplitude = amplitude_of(small_tone_dbm);
    measure(offset_hz, amplitude, 0.0, 0.0, offset_hz < 0.0 ? -offset_hz : offset_hz, window_steps, power_i, power_q,
            first_power_i, first_power_q);
    gain_i = power_i / (amplitude * amplitude);
    gain_q = power_q / (amplitude * amplitude);
    first_gain = (first_power_i + first_power_q) / (amplitude * amplitude);
  endtask

  // Mean of the I and Q output power at the product 2 near - far, for two tones of tone_dbm each.
  task automatic third_order_product(input real tone_dbm, input int window_steps, output real product_power);
    real amplitude, power_i, power_q, first_power_i, first_power_q;
    amplitude = amplitude_of(tone_dbm);
    measure(near_tone_hz, amplitude, far_tone_hz, amplitude, 2.0 * near_tone_hz - far_tone_hz, window_steps,
            power_i, power_q, first_power_i, first_power_q);
    product_power = 0.5 * (power_i + power_q);
  endtask

  function automatic bit above_floor(real tone_dbm, real product_power, real gain_mean);
    return product_power / gain_mean > (product_floor * amplitude_of(tone_dbm)) ** 2;
  endfunction

  // MODES
  task automatic print_figures;
    int window_steps;
    real wanted_i, wanted_q, wanted_mean, image_i, image_q, product_power, product_input_dbm, factor;
    real first_wanted, first_image;

    use_step(step_s);
    window_steps = steps_of(window_s);
    code = trimmed_code;
    small_signal(if_hz, window_steps, wanted_i, wanted_q, first_wanted);
    small_signal(-if_hz, window_steps, image_i, image_q, first_image);
    wanted_mean = 0.5 * (wanted_i + wanted_q);
    third_order_product(two_tone_dbm, window_steps, product_power);
    factor = 1.0 + (lnta_noise_v2hz + baseband_noise_a2hz / (mixer_conversion * lnta_gm_s) ** 2)
                   / (4.0 * BOLTZMANN * REFERENCE_K * SOURCE_OHM);

    $display("code = %0d", code);
    $display("gain_db = %.6f", 10.0 * $log10(wanted_i));
    $display("image_rejection_db = %.6f", 10.0 * $log10((wanted_i + wanted_q) / (image_i + image_q)));
    $display("first_image_rejection_db = %.6f", 10.0 * $log10(first_wanted / first_image));
    $display("iip3_tone_dbm = %.6f", two_tone_dbm);
    if (above_floor(two_tone_dbm, product_power, wanted_mean)) begin
      product_input_dbm = dbm_of(product_power / wanted_mean);
      $display("iip3_oob_dbm = %.6f", two_tone_dbm + 0.5 * (two_tone_dbm - product_input_dbm));
    end else begin
      $display("# no third-order product above %g of a tone at the input, so the model is linear", product_floor);
      $display("iip3_oob_dbm = inf");
    end
    $display("# nf_db is an estimate from input-referred densities at %.2f K with the source at 290 K, not simulated in time",
             temperature_k);
    $display("nf_db = %.6f", 10.0 * $log10(factor));
  endtask

  task automatic print_image_sweep;
    int window_steps;
    real offset_hz, wanted_i, wanted_q, image_i, image_q, first_wanted, first_image;

    use_step(sweep_step_s);
    window_steps = steps_of(sweep_window_s);
    $display("# image rejection of every code: mean I and Q output power per EMF amplitude squared in dB, the gain");
    $display("# for a tone at +f (wanted) and at -f (image), step %g s; rejection_db at the IP's outputs and", time_step_s);
    $display("# first_rejection_db at the first stage's");
    $display("# code f_hz wanted_db image_db rejection_db first_rejection_db");
    for (int k = 0; k < 8; k++) begin
      code = k;
      for (int point = 0; point < 15; point++) begin
        offset_hz = 0.5e6 + 0.25e6 * point;
        small_signal(offset_hz, window_steps, wanted_i, wanted_q, first_wanted);
        small_signal(-offset_hz, window_steps, image_i, image_q, first_image);
        $display("%0d %.0f %.6f %.6f %.6f %.6f", k, offset_hz, 10.0 * $log10(0.5 * (wanted_i + wanted_q)),
                 10.0 * $log10(0.5 * (image_i + image_q)), 10.0 * $log10((wanted_i + wanted_q) / (image_i + image_q)),
                 10.0 * $log10(first_wanted / first_image));
      end
    end
  endtask

  // Only the trimmed code's image rejection, total and the first stage's, from the same tones as
  // the figures.
  task automatic print_image;
    int window_steps;
    real wanted_i, wanted_q, image_i, image_q, first_wanted, first_image;

    use_step(step_s);
    window_steps = steps_of(window_s);
    code = trimmed_code;
    small_signal(if_hz, window_steps, wanted_i, wanted_q, first_wanted);
    small_signal(-if_hz, window_steps, image_i, image_q, first_image);
    $display("code = %0d", code);
    $display("image_rejection_db = %.6f", 10.0 * $log10((wanted_i + wanted_q) / (image_i + image_q)));
    $display("first_image_rejection_db = %.6f", 10.0 * $log10(first_wanted / first_image));
  endtask

  task automatic print_two_tone;
    int window_steps;
    real tone_dbm, wanted_i, wanted_q, wanted_mean, first_wanted, product_power, fundamental_dbm, product_dbm;

    use_step(step_s);
    window_steps = steps_of(window_s);
    code = trimmed_code;
    small_signal(if_hz, window_steps, wanted_i, wanted_q, first_wanted);
    wanted_mean = 0.5 * (wanted_i + wanted_q);
    $display("# two tones at +%g and +%g Hz from the LO, product at +%g Hz, code %0d", near_tone_hz, far_tone_hz,
             2.0 * near_tone_hz - far_tone_hz, code);
    $display("# an output amplitude V counts as V^2 / (8 * 50 ohm) in dBm, as the EMF does at the input");
    $display("# p_fund_out_dbm is what a wanted tone of p_in_dbm gives at the small-signal gain");
    $display("# p_in_dbm p_fund_out_dbm p_im3_out_dbm iip3_dbm");
    for (int point = 0; point < 11; point++) begin
      tone_dbm = -60.0 + 5.0 * point;
      third_order_product(tone_dbm, window_steps, product_power);
      fundamental_dbm = tone_dbm + 10.0 * $log10(wanted_mean);
      if (above_floor(tone_dbm, product_power, wanted_mean)) begin
        product_dbm = dbm_of(product_power);
        $display("%.1f %.6f %.6f %.6f", tone_dbm, fundamental_dbm, product_dbm,
                 tone_dbm + 0.5 * (fundamental_dbm - product_dbm));
      end else begin
        $display("# no point at %.1f dBm: no third-order product above %g of a tone at the input, so the model is linear",
                 tone_dbm, product_floor);
      end
    end
  endtask

  // RUN
  initial begin
    string path, mode;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file, give +params=FILE");
    if (!$value$plusargs("mode=%s", mode)) mode = "figures";
    read_parameters(path);

    if (mode == "figures") print_figures();
    else if (mode == "ir_sweep") print_image_sweep();
    else if (mode == "two_tone") print_two_tone();
    else if (mode == "image") print_image();
    else $fatal(1, "unknown mode %s, give figures, ir_sweep, two_tone or image", mode);
    $finish(0);
  end
endmodule
