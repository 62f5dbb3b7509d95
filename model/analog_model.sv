`timescale 1ns / 1ps

module analog_model (
  input  logic clk,
  input  logic run,
  input  logic samp_in,
  input  logic cal,
  input  logic amp_a,
  input  logic amp_b,
  input  logic force_d1,
  input  logic force_hi,
  input  logic rst_a,
  input  logic rst_b,
  output logic hi,
  output logic lo
);

  // differential input, written by the testbench
  real vin = 0.0;

  // stage parameters, ideal unless +params names a file
  real ratio_a_p = 15.0 / 16.0;
  real ratio_a_n = 15.0 / 16.0;
  real ratio_b_p = 15.0 / 16.0;
  real ratio_b_n = 15.0 / 16.0;
  real parasitic_a = 0.0;
  real parasitic_b = 0.0;
  real inverse_gain = 0.0;
  real settle_error = 0.0;
  real slew_v_per_ns = 0.0;
  real amplify_ns = 0.0;
  real threshold_hi = 0.25;
  real threshold_lo = -0.25;
  real offset = 0.0;
  real noise_sample = 0.0;
  real noise_amplify = 0.0;
  real vref = 1.0;

  real tau_ns = 0.0;

  // last OTA output and the held samples
  real residue = 0.0;
  real sample_a = 0.0;
  real sample_b = 0.0;
  real sample_comparator = 0.0;

  // noise source
  longint unsigned state = 64'd1;

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // output after the amplify phase, starting from a shorted OTA
  function automatic real settle(input real target, input real tau);
    real size, start, remaining;
    size = (target < 0.0) ? -target : target;
    if (slew_v_per_ns <= 0.0 || size <= slew_v_per_ns * tau)
      return target - target * $exp(-amplify_ns / tau);
    start = (size - slew_v_per_ns * tau) / slew_v_per_ns;
    if (start >= amplify_ns) remaining = size - slew_v_per_ns * amplify_ns;
    else remaining = slew_v_per_ns * tau * $exp(-(amplify_ns - start) / tau);
    return (target < 0.0) ? -(size - remaining) : size - remaining;
  endfunction

  // The time constant is solved so that a full-scale (vref) step leaves
  // exactly settle_error, so the figure of the settling bench is honoured with
  // or without a slew limit.
  function automatic real solve_tau();
    real low, high, middle;
    if (slew_v_per_ns <= 0.0) return amplify_ns / $ln(1.0 / settle_error);
    if (vref - settle(vref, 1e-9 * amplify_ns) > settle_error * vref)
      $fatal(1, "analog_model: the slew limit alone leaves more than settle_error of a vref step");
    low = 1e-9 * amplify_ns;
    high = amplify_ns;
    while (vref - settle(vref, high) < settle_error * vref) high *= 2.0;
    repeat (200) begin
      middle = 0.5 * (low + high);
      if (vref - settle(vref, middle) > settle_error * vref) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // parameter file
  // Lines are split and numbers checked by hand, because $sscanf counts
  // trailing fields differently in Icarus and Verilator. White space is named
  // by its codes, because Icarus reads the literal "\r" as the letter r.
  function automatic bit space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
  endfunction

  // whitespace-separated fields of a line, the first two kept
  task automatic split(input string text, output int count, output string first, output string second);
    int start;
    count = 0;
    start = -1;
    first = "";
    second = "";
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || space(text[i])) begin
        if (start >= 0) begin
          count++;
          if (count == 1) first = text.substr(start, i - 1);
          if (count == 2) second = text.substr(start, i - 1);
        end
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  function automatic bit numeric(input string text);
    bit digits, point, exponent;
    int i;
    digits = 1'b0;
    point = 1'b0;
    exponent = 1'b0;
    i = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    for (; i < text.len(); i++) begin
      if (text[i] >= "0" && text[i] <= "9") digits = 1'b1;
      else if (text[i] == "." && !point && !exponent) point = 1'b1;
      else if ((text[i] == "e" || text[i] == "E") && digits && !exponent) begin
        exponent = 1'b1;
        digits = 1'b0;
        if (i + 1 < text.len() && (text[i + 1] == "+" || text[i + 1] == "-")) i++;
      end
      else return 1'b0;
    end
    return digits;
  endfunction

  task automatic read_parameters(input string path);
    int file, number, found, fields;
    string line, name, text;
    real value;
    string seen [$];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "analog_model: cannot open %s", path);
    number = 0;
    found = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      split(line, fields, name, text);
      if (fields == 0) continue;

      if (fields != 2 || !numeric(text))
        $fatal(1, "analog_model: %s line %0d not parsed: %s", path, number, line);
      void'($sscanf(text, "%f", value));
      foreach (seen[i])
        if (seen[i] == name) $fatal(1, "analog_model: %s line %0d repeats %s", path, number, name);
      seen.push_back(name);
      found++;

      if (name == "ratio_a_p") ratio_a_p = value;
      else if (name == "ratio_a_n") ratio_a_n = value;
      else if (name == "ratio_b_p") ratio_b_p = value;
      else if (name == "ratio_b_n") ratio_b_n = value;
      else if (name == "parasitic_a") parasitic_a = value;
      else if (name == "parasitic_b") parasitic_b = value;
      else if (name == "ota_gain") begin
        if (value <= 0.0) $fatal(1, "analog_model: ota_gain must be positive");
        inverse_gain = 1.0 / value;
      end
      else if (name == "settle_error") settle_error = value;
      else if (name == "slew_v_per_ns") slew_v_per_ns = value;
      else if (name == "amplify_ns") amplify_ns = value;
      else if (name == "threshold_hi") threshold_hi = value;
      else if (name == "threshold_lo") threshold_lo = value;
      else if (name == "offset") offset = value;
      else if (name == "noise_sample") noise_sample = value;
      else if (name == "noise_amplify") noise_amplify = value;
      else if (name == "vref") vref = value;
      else $fatal(1, "analog_model: %s line %0d names unknown parameter %s", path, number, name);
    end
    $fclose(file);
    if (found == 0) $fatal(1, "analog_model: %s sets no parameter", path);

    if (ratio_a_p <= 0.0 || ratio_a_n <= 0.0 || ratio_b_p <= 0.0 || ratio_b_n <= 0.0)
      $fatal(1, "analog_model: ratios must be positive");
    if (parasitic_a < 0.0 || parasitic_b < 0.0 || slew_v_per_ns < 0.0 || noise_sample < 0.0 || noise_amplify < 0.0)
      $fatal(1, "analog_model: parasitics, slew rate and noise must not be negative");
    if (settle_error < 0.0 || settle_error >= 1.0) $fatal(1, "analog_model: settle_error must lie in [0, 1)");
    if (vref <= 0.0) $fatal(1, "analog_model: vref must be positive");
    if (threshold_hi <= threshold_lo) $fatal(1, "analog_model: threshold_hi must lie above threshold_lo");
    if ((settle_error > 0.0 || slew_v_per_ns > 0.0) && amplify_ns <= 0.0)
      $fatal(1, "analog_model: settling needs a positive amplify_ns");
    if (slew_v_per_ns > 0.0 && settle_error <= 0.0)
      $fatal(1, "analog_model: a slew limit needs settle_error");
  endtask

  initial begin
    string path;
    longint seed;

    if ($value$plusargs("params=%s", path)) read_parameters(path);
    if (settle_error > 0.0) tau_ns = solve_tau();

    // the seed is spread so that neighbouring seeds give unrelated streams
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    state = 64'h9e3779b97f4a7c15 * (64'(seed) + 64'd1);
    if (state == 64'd0) state = 64'd1;
    repeat (8) void'(uniform());
  end

  // one amplify phase of an array, in the frame that the array sampled
  function automatic real amplify(input real sample, input real dac, input real ratio_p, input real ratio_n,
                                  input real parasitic);
    real loss_p, loss_n, gain, step, target;

    loss_p = 1.0 / (1.0 + (1.0 + ratio_p + parasitic) * inverse_gain);
    loss_n = 1.0 / (1.0 + (1.0 + ratio_n + parasitic) * inverse_gain);
    gain = 0.5 * (loss_p * (1.0 + ratio_p) + loss_n * (1.0 + ratio_n));
    step = 0.5 * (loss_p * ratio_p + loss_n * ratio_n) * vref;
    target = gain * sample - dac * step;
    if (noise_amplify > 0.0) target += gain * noise_amplify * gaussian();
    return target;
  endfunction

  // The comparators decide on the rising edge of phase 1, which only follows
  // a clocked cycle, so run is read before the logic updates it.
  always @(posedge clk)
    if (run) begin
      #1;
      hi = sample_comparator > threshold_hi;
      lo = sample_comparator < threshold_lo;
    end

  always @(negedge clk)
    if (run) begin
      logic dpos, dneg;
      real dac, output_offset;

      dpos = force_d1 ? force_hi : hi;
      dneg = force_d1 ? !force_hi : lo;
      dac = (dpos && !dneg) ? 1.0 : (dneg && !dpos) ? -1.0 : 0.0;

      if (samp_in) begin
        sample_a = cal ? 0.0 : vin;
        if (noise_sample > 0.0) sample_a += noise_sample * gaussian();
        sample_comparator = vin;
      end else if (amp_a) begin
        residue = amplify(sample_a, dac, ratio_a_p, ratio_a_n, parasitic_a);
        output_offset = offset * (1.0 + 0.5 * (ratio_a_p + ratio_a_n));
        if (settle_error > 0.0) residue = settle(residue + output_offset, tau_ns);
        else if (offset != 0.0) residue += output_offset;
        sample_comparator = residue;
        sample_b = residue;
        if (noise_sample > 0.0) sample_b += noise_sample * gaussian();
      end else if (amp_b) begin
        // array B amplifies crossed, while the offset stays on the OTA outputs
        residue = -amplify(sample_b, dac, ratio_b_p, ratio_b_n, parasitic_b);
        output_offset = offset * (1.0 + 0.5 * (ratio_b_p + ratio_b_n));
        if (settle_error > 0.0) residue = settle(residue + output_offset, tau_ns);
        else if (offset != 0.0) residue += output_offset;
        sample_comparator = residue;
        sample_a = residue;
        if (noise_sample > 0.0) sample_a += noise_sample * gaussian();
      end else begin
        sample_comparator = 0.0;
      end
    end

endmodule
