`timescale 1ns / 1ps

module tb_logic_bench;

  localparam real PERIOD = 1000.0 / 6.0;
  localparam real LSB = 2.0 / 1024.0;
  localparam real CODE_TOLERANCE = 2.0;
  localparam real RADIX_TOLERANCE = 3e-4;
  localparam int CALIBRATION_LIMIT = 400;

  // rising edges from the release of rst_n to cal_done
  localparam int CALIBRATION_CYCLES = 160;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic hi, lo;

  logic run, samp_in, cal, amp_a, amp_b, force_d1, force_hi, rst_a, rst_b;
  logic valid, cal_done;
  logic [9:0] code, code_uncal;
  logic [17:0] radix;

  adc_logic dut (
    .clk, .rst_n, .hi, .lo,
    .run, .samp_in, .cal, .amp_a, .amp_b, .force_d1, .force_hi, .rst_a, .rst_b,
    .valid, .cal_done, .code, .code_uncal, .radix
  );

  analog_model model (
    .clk, .run, .samp_in, .cal, .amp_a, .amp_b, .force_d1, .force_hi, .rst_a, .rst_b,
    .hi, .lo
  );

  always #(PERIOD / 2.0) clk = !clk;

  // results
  int passed = 0;
  int failures = 0;

  task automatic check(input string name, input bit pass, input string detail);
    if (pass) passed++;
    else failures++;
    $display("%s %s: %s", pass ? "PASS" : "FAIL", name, detail);
  endtask

  // Each sampled input is paired with the code that comes out for it, and
  // with its d12, which the comparators give in the next conversion's cycle 0.
  localparam int MAX_SAMPLES = 4096;

  real sample_vin [MAX_SAMPLES];
  int sample_code [MAX_SAMPLES];
  int sample_d12 [MAX_SAMPLES];
  int samples = 0;
  int results = 0;
  int stray_codes = 0;

  always @(negedge clk)
    if (rst_n && run && samp_in && !cal && cal_done && samples < MAX_SAMPLES) begin
      if (samples > results) sample_d12[samples - 1] = (hi && !lo) ? 1 : (lo && !hi) ? -1 : 0;
      sample_vin[samples] = model.vin;
      samples++;
    end

  always @(posedge clk) begin
    #1;
    if (rst_n && valid) begin
      if (results < samples) begin
        sample_code[results] = code;
        results++;
      end else begin
        stray_codes++;
      end
    end
  end

  // forced calibration conversions since the last reset
  int forced = 0;
  int forced_high = 0;

  always @(posedge clk) begin
    #1;
    if (rst_n && force_d1) begin
      forced++;
      if (force_hi) forced_high++;
    end
  end

  function automatic real ideal_code(input real voltage);
    real ideal;
    ideal = voltage / LSB + 512.0;
    if (ideal > 1023.0) return 1023.0;
    if (ideal < 0.0) return 0.0;
    return ideal;
  endfunction

  // the model's closed-loop gain of one array, as set by its parameters
  function automatic real stage_gain(input real ratio_p, input real ratio_n, input real parasitic);
    real loss_p, loss_n;
    loss_p = 1.0 / (1.0 + (1.0 + ratio_p + parasitic) * model.inverse_gain);
    loss_n = 1.0 / (1.0 + (1.0 + ratio_n + parasitic) * model.inverse_gain);
    return 0.5 * (loss_p * (1.0 + ratio_p) + loss_n * (1.0 + ratio_n)) * (1.0 - model.settle_error);
  endfunction

  task automatic check_radix(input string label);
    real x, radix_a, radix_b, low, high;

    x = radix / 262144.0;
    radix_a = 1.0 / stage_gain(model.ratio_a_p, model.ratio_a_n, model.parasitic_a);
    radix_b = 1.0 / stage_gain(model.ratio_b_p, model.ratio_b_n, model.parasitic_b);
    low = ((radix_a < radix_b) ? radix_a : radix_b) - RADIX_TOLERANCE;
    high = ((radix_a > radix_b) ? radix_a : radix_b) + RADIX_TOLERANCE;
    check({label, " radix"}, cal_done && x >= low && x <= high,
          $sformatf("x %.6f, 1/G of array A %.6f and of array B %.6f", x, radix_a, radix_b));
  endtask

  // reset released a fraction of the period after a rising edge, then the
  // calibration must finish after the same number of edges at every phase
  task automatic release_at(input real phase);
    @(posedge clk);
    #(phase * PERIOD);
    rst_n = 1'b1;
  endtask

  task automatic release_reset(input string label, input real phase);
    int cycles;

    release_at(phase);
    forced = 0;
    forced_high = 0;
    cycles = 0;
    while (!cal_done && cycles < CALIBRATION_LIMIT) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    check({label, " calibration"}, cal_done && forced == 2 && forced_high == 1 && cycles == CALIBRATION_CYCLES,
          $sformatf("cal_done after %0d cycles, %0d forced conversions (%0d high), release at %.1f period",
                    cycles, forced, forced_high, phase));
  endtask

  task automatic reset_now(input string label);
    bit idle;

    rst_n = 1'b0;
    #1;
    idle = !run && !samp_in && !amp_a && !amp_b && !force_d1 && rst_a && rst_b && !valid && !cal_done;
    check({label, " reset"}, idle, idle ? "analog idle, cal_done low" : "a control or cal_done still active in reset");
    results = samples;
    repeat (3) @(posedge clk);
  endtask

  // sampling edges and codes, with limits in clock cycles
  task automatic wait_sample(output int index);
    int previous, cycles;

    previous = samples;
    cycles = 0;
    while (samples == previous && cycles < 30) begin
      @(posedge clk);
      cycles++;
    end
    index = (samples == previous) ? -1 : previous;
  endtask

  task automatic wait_result(input int index);
    int cycles = 0;
    while (results <= index && cycles < 60) begin
      @(posedge clk);
      #2;
      cycles++;
    end
  endtask

  task automatic convert(input real voltage, output int index);
    model.vin = voltage;
    wait_sample(index);
    if (index >= 0) wait_result(index);
  endtask

  // two inputs in consecutive conversions, indexed by the first
  task automatic convert_pair(input real first, input real second, output int index);
    int second_index;

    model.vin = first;
    wait_sample(index);
    #1;
    model.vin = second;
    wait_sample(second_index);
    if (index < 0 || second_index != index + 1) index = -1;
    else wait_result(second_index);
  endtask

  function automatic bit code_right(input int index);
    real error;
    if (index < 0 || results <= index) return 1'b0;
    error = sample_code[index] - ideal_code(sample_vin[index]);
    return error <= CODE_TOLERANCE && error >= -CODE_TOLERANCE;
  endfunction

  function automatic string code_detail(input int index);
    if (index < 0 || results <= index) return "no code";
    return $sformatf("code %0d, ideal %.1f", sample_code[index], ideal_code(sample_vin[index]));
  endfunction

  task automatic check_code(input string label, input real voltage);
    int index;
    convert(voltage, index);
    check($sformatf("%s code at %+.2f V", label, voltage), code_right(index), code_detail(index));
  endtask

  // over-range must clip, and leave nothing behind for the next conversion
  task automatic check_overrange(input real voltage, input real next);
    int index;
    convert_pair(voltage, next, index);
    check($sformatf("over-range code at %+.2f V", voltage),
          index >= 0 && results > index && sample_code[index] == 1023, code_detail(index));
    check($sformatf("code at %+.2f V after over-range", next),
          index >= 0 && code_right(index + 1), code_detail(index < 0 ? -1 : index + 1));
  endtask

  // d12 is read in the next conversion's cycle 0 with the weight and parity of
  // its own conversion, so converting one input twice must give one code
  task automatic check_back_to_back();
    real candidates [6] = '{0.1234, -0.4325, 0.0517, -0.6789, 0.7071, -0.0931};
    int index;
    bit found = 1'b0;

    foreach (candidates[i])
      if (!found) begin
        convert_pair(candidates[i], candidates[i], index);
        // d12 of the second conversion comes with the next cycle 0
        if (index >= 0) wait_result(index + 2);
        if (index >= 0 && results > index + 1 && sample_d12[index] != 0 && sample_d12[index + 1] != 0) begin
          found = 1'b1;
          check($sformatf("back to back at %+.4f V", candidates[i]),
                sample_code[index] == sample_code[index + 1] && code_right(index) && code_right(index + 1),
                $sformatf("codes %0d and %0d, d12 %0d and %0d, ideal %.1f", sample_code[index],
                          sample_code[index + 1], sample_d12[index], sample_d12[index + 1],
                          ideal_code(candidates[i])));
        end
      end
    if (!found) check("back to back", 1'b0, "no candidate input gave d12 other than 0");
  endtask

  task automatic check_inputs(input string label);
    check_code(label, -0.85);
    check_code(label, -0.2);
    check_code(label, 0.3);
    check_code(label, 0.9);
  endtask

  initial begin
    int index;

    // power-up from an unknown state
    model.vin = 0.0;
    repeat (3) @(posedge clk);
    release_reset("power-up", 0.5);
    check_radix("power-up");
    check_inputs("power-up");
    check_overrange(1.05, -0.85);
    check_back_to_back();

    // reset in the middle of a conversion
    convert(0.9, index);
    wait_sample(index);
    repeat (5) @(posedge clk);
    #20;
    reset_now("mid-conversion");
    release_reset("after mid-conversion reset", 0.1);
    check_radix("after mid-conversion reset");
    check_code("after mid-conversion reset", -0.2);
    check_code("after mid-conversion reset", 0.3);

    // reset in the middle of the radix search
    @(posedge clk);
    #20;
    reset_now("before search");
    release_at(0.5);
    forced = 0;
    for (int cycles = 0; forced < 2 && cycles < CALIBRATION_LIMIT; cycles++) @(posedge clk);
    repeat (30) @(posedge clk);
    #20;
    check("search reached", !cal_done && !run, $sformatf("%0d forced conversions, cal_done %b, run %b", forced, cal_done, run));
    reset_now("mid-search");
    release_reset("after mid-search reset", 0.3);
    check_radix("after mid-search reset");
    check_code("after mid-search reset", -0.85);
    check_code("after mid-search reset", 0.9);

    // reset in the reference wait
    repeat (40) @(posedge clk);
    #20;
    reset_now("before wait");
    release_at(0.5);
    forced = 0;
    repeat (40) @(posedge clk);
    #20;
    check("wait reached", !cal_done && !run && forced == 0, $sformatf("cal_done %b, run %b", cal_done, run));
    reset_now("mid-wait");
    release_reset("after mid-wait reset", 0.7);
    check_radix("after mid-wait reset");
    check_code("after mid-wait reset", -0.2);

    // reset in the second calibration conversion
    reset_now("before calibration");
    release_at(0.5);
    forced = 0;
    for (int cycles = 0; forced < 2 && cycles < CALIBRATION_LIMIT; cycles++) @(posedge clk);
    repeat (4) @(posedge clk);
    #20;
    check("calibration reached", !cal_done && run && forced == 2, $sformatf("%0d forced conversions, cal_done %b, run %b",
                                                                         forced, cal_done, run));
    reset_now("mid-calibration");
    release_reset("after mid-calibration reset", 0.9);
    check_radix("after mid-calibration reset");
    check_code("after mid-calibration reset", 0.3);

    check("stray codes", stray_codes == 0, $sformatf("%0d valid codes without a sampled input", stray_codes));
    $display("%0d checks passed", passed);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
