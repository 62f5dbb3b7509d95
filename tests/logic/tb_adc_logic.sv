`timescale 1ns / 1ps

module tb_adc_logic;

  localparam real PERIOD = 1000.0 / 6.0;
  localparam real VREF = 1.0;
  localparam real THRESHOLD = 0.25;
  localparam real LSB = 2.0 / 1024.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic hi = 1'b0;
  logic lo = 1'b0;

  logic run, samp_in, cal, amp_a, amp_b, force_d1, force_hi, rst_a, rst_b;
  logic valid, cal_done;
  logic [9:0] code, code_uncal;
  logic [17:0] radix;

  adc_logic dut (
    .clk, .rst_n, .hi, .lo,
    .run, .samp_in, .cal, .amp_a, .amp_b, .force_d1, .force_hi, .rst_a, .rst_b,
    .valid, .cal_done, .code, .code_uncal, .radix
  );

  always #(PERIOD / 2.0) clk = !clk;

  // ideal stage and comparators
  real gain = 31.0 / 16.0;
  real comparator_offset = 0.0;
  real vin = 0.0;
  real sample_a = 0.0, sample_b = 0.0, sample_comparator = 0.0;

  // The comparators decide on the rising edge of phase 1, which only follows
  // a clocked cycle, so run is read before the logic updates it.
  always @(posedge clk)
    if (run) begin
      #1;
      hi = sample_comparator > THRESHOLD + comparator_offset;
      lo = sample_comparator < -THRESHOLD + comparator_offset;
    end

  always @(negedge clk)
    if (run) begin
      logic dpos, dneg;
      real step, residue, dac;

      step = (gain - 1.0) * VREF;
      dpos = force_d1 ? force_hi : hi;
      dneg = force_d1 ? !force_hi : lo;
      dac = (dpos && !dneg) ? 1.0 : (dneg && !dpos) ? -1.0 : 0.0;

      if (samp_in) begin
        sample_a = cal ? 0.0 : vin;
        sample_comparator = vin;
      end else if (amp_a) begin
        residue = gain * sample_a - dac * step;
        sample_b = residue;
        sample_comparator = residue;
      end else if (amp_b) begin
        // array B amplifies crossed
        residue = -(gain * sample_b - dac * step);
        sample_a = residue;
        sample_comparator = residue;
      end else begin
        sample_comparator = 0.0;
      end
    end

  // results
  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit pass, input string detail);
    if (pass) passed++;
    else failed++;
    $display("%s %s: %s", pass ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic bit outputs_known();
    return ^{run, samp_in, cal, amp_a, amp_b, force_d1, force_hi, rst_a, rst_b,
             valid, cal_done, code, code_uncal, radix} !== 1'bx;
  endfunction

  // reset and calibration
  task automatic power_up(input real stage_gain, input real offset, input string label);
    bit known;
    int cycles;

    gain = stage_gain;
    comparator_offset = offset;
    vin = 0.0;
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    known = outputs_known() && !run && !valid && !cal_done;
    repeat (3) @(posedge clk);
    #1;
    known = known && outputs_known();
    check({label, " reset"}, known, known ? "every output known and idle in reset" : "unknown or active output in reset");

    @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    while (!cal_done && cycles < 400) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    check({label, " calibration"}, cal_done,
          $sformatf("cal_done after %0d cycles, radix %0d", cycles, radix));
  endtask

  task automatic wait_valid(output bit seen);
    int cycles = 0;
    seen = 1'b0;
    while (!seen && cycles < 30) begin
      @(posedge clk);
      #1;
      cycles++;
      seen = valid;
    end
  endtask

  // one input, converted after a whole conversion has passed
  task automatic convert(input real voltage, output int result, output int result_uncal, output bit seen);
    bit first, second;

    wait_valid(first);
    vin = voltage;
    wait_valid(second);
    wait_valid(seen);
    seen = seen && first && second;
    result = seen ? int'(code) : -1;
    result_uncal = seen ? int'(code_uncal) : -1;
  endtask

  task automatic check_code(input string label, input real voltage, input bit check_uncal);
    int result, result_uncal;
    bit seen;
    real ideal, error, error_uncal, tolerance;

    convert(voltage, result, result_uncal, seen);
    ideal = voltage / LSB + 512.0;
    tolerance = 1.0;

    // over-range must clip exactly
    if (ideal > 1023.0 || ideal < 0.0) begin
      ideal = (ideal > 1023.0) ? 1023.0 : 0.0;
      tolerance = 0.0;
    end

    error = result - ideal;
    error_uncal = result_uncal - ideal;
    check($sformatf("%s code at %+.2f V", label, voltage),
          seen && error <= tolerance && error >= -tolerance,
          $sformatf("code %0d, ideal %.1f, uncalibrated %0d", result, ideal, result_uncal));
    if (check_uncal)
      check($sformatf("%s uncalibrated code at %+.2f V", label, voltage),
            seen && error_uncal <= 1.0 && error_uncal >= -1.0,
            $sformatf("code_uncal %0d, ideal %.1f", result_uncal, ideal));
  endtask

  task automatic check_radix(input string label, input real tolerance);
    real x, expected;

    x = radix / 262144.0;
    expected = 1.0 / gain;
    check({label, " radix"}, cal_done && x - expected <= tolerance && expected - x <= tolerance,
          $sformatf("x %.6f, 1/G %.6f", x, expected));
  endtask

  // d12 of the ideal chain, as the comparators take it in the next cycle 0
  function automatic int ideal_d12(input real voltage);
    real residue, step;
    int d;

    step = (gain - 1.0) * VREF;
    residue = voltage;
    for (int k = 1; k <= 12; k++) begin
      d = (residue > THRESHOLD + comparator_offset) ? 1 : (residue < -THRESHOLD + comparator_offset) ? -1 : 0;
      if (k == 12) return d;
      residue = gain * residue - d * step;
      if (k % 2 == 0) residue = -residue;
    end
    return 0;
  endfunction

  // d12 is read in the next conversion's cycle 0, so two conversions in a row must agree
  task automatic check_back_to_back(input real voltage);
    bit first, second, third;
    int code_second;

    wait_valid(first);
    vin = voltage;
    wait_valid(second);
    wait_valid(third);
    code_second = int'(code);
    wait_valid(third);
    check($sformatf("back to back at %+.4f V, d12 %0d", voltage, ideal_d12(voltage)),
          first && second && third && ideal_d12(voltage) != 0 && int'(code) == code_second
          && int'(code) - (voltage / LSB + 512.0) <= 1.0 && (voltage / LSB + 512.0) - int'(code) <= 1.0,
          $sformatf("codes %0d and %0d, ideal %.1f", code_second, code, voltage / LSB + 512.0));
  endtask

  // control sequence from reset, cycle m starting at the m-th rising edge
  localparam int SYNC = 2;
  localparam int WARM = SYNC + 12;
  localparam int CAL_START = SYNC + 96;
  localparam int TAIL = CAL_START + 24;
  localparam int SEARCH_START = TAIL + 1;
  localparam int CONVERT_START = SEARCH_START + 12 * 3;

  function automatic logic [8:0] expected_controls(int m);
    int c;
    logic run_e, samp_e, cal_e, amp_a_e, amp_b_e, force_e, force_hi_e, rst_a_e, rst_b_e;

    {run_e, samp_e, cal_e, amp_a_e, amp_b_e, force_e, force_hi_e} = '0;
    {rst_a_e, rst_b_e} = 2'b11;
    if (m >= SYNC && m < WARM) begin
      run_e = 1'b1;
      samp_e = 1'b1;
    end
    if ((m >= CAL_START && m < TAIL) || m >= CONVERT_START) begin
      c = (m >= CONVERT_START) ? (m - CONVERT_START) % 12 : (m - CAL_START) % 12;
      run_e = 1'b1;
      samp_e = c == 0;
      cal_e = c == 0 && m < TAIL;
      amp_a_e = c % 2 == 1;
      amp_b_e = c % 2 == 0 && c != 0;
      force_e = c == 1 && m < TAIL;
      force_hi_e = c == 1 && m >= CAL_START + 12 && m < TAIL;
      rst_a_e = c % 2 == 0;
      rst_b_e = c % 2 == 1 || c == 0;
    end
    if (m == TAIL) begin
      run_e = 1'b1;
      samp_e = 1'b1;
      rst_b_e = 1'b0;
    end
    return {run_e, samp_e, cal_e, amp_a_e, amp_b_e, force_e, force_hi_e, rst_a_e, rst_b_e};
  endfunction

  // reset released at a fraction of the period after a rising edge
  task automatic check_sequence(input real phase);
    int mismatches = 0;
    int first_bad = -1;
    logic [8:0] expected, next;
    logic [6:0] rising;
    logic done_ok = 1'b1;
    string detail;

    @(negedge clk);
    rst_n = 1'b0;
    @(posedge clk);
    #(phase * PERIOD);
    rst_n = 1'b1;
    for (int m = 0; m < CONVERT_START + 30; m++) begin
      @(posedge clk);
      #1;
      expected = expected_controls(m);
      rising = {run, samp_in, cal, amp_a, amp_b, force_d1, force_hi};
      if (rising !== expected[8:2]) begin
        mismatches++;
        if (first_bad < 0) first_bad = m;
      end
      if (cal_done !== (m >= CONVERT_START)) done_ok = 1'b0;

      // phase-1 controls change at mid-cycle for the cycle after
      @(negedge clk);
      #1;
      next = expected_controls(m + 1);
      if ({rst_a, rst_b} !== next[1:0]) begin
        mismatches++;
        if (first_bad < 0) first_bad = m;
      end
    end
    if (mismatches == 0) detail = $sformatf("controls right in %0d cycles from reset", CONVERT_START + 30);
    else detail = $sformatf("%0d control mismatches, first in cycle %0d", mismatches, first_bad);
    check($sformatf("sequence, release at %.1f period", phase), mismatches == 0, detail);
    check($sformatf("cal_done, release at %.1f period", phase), done_ok,
          $sformatf("cal_done rises at cycle %0d and stays", CONVERT_START));
  endtask

  // rst_n asserts without a clock edge, whatever the synchroniser holds
  task automatic check_async_reset();
    bit idle;

    wait (cal_done && samp_in);
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b0;
    #1;
    idle = !run && !samp_in && !amp_a && !amp_b && !force_d1 && rst_a && rst_b && !valid && !cal_done
           && radix == 18'd135300;
    check("asynchronous reset", idle, idle ? "every control idle 1 ns after rst_n falls" : "an output waited for a clock edge");
    #(PERIOD * 3.0);
    rst_n = 1'b1;
    repeat (SYNC) begin
      @(posedge clk);
      #1;
      idle = idle && !run;
    end
    @(posedge clk);
    #1;
    check("reset release", idle && run, $sformatf("run rises at the third rising edge after release: %0d", idle && run));
  endtask

  // the serial search that the chained one replaces, one multiply a step
  localparam logic [17:0] RADIX_LOW = 18'd125829;
  localparam logic [17:0] RADIX_HIGH = 18'd146801;

  function automatic longint scale_serial(input longint value, input longint factor);
    longint full;
    full = (value * factor) >>> 18;
    // registers of 24 bits
    return (full << 40) >>> 40;
  endfunction

  int record [2:12];

  task automatic serial_search(output logic [17:0] low, output logic [17:0] high, output logic [17:0] x);
    longint horner, mid;

    low = RADIX_LOW;
    high = RADIX_HIGH;
    for (int evaluation = 0; evaluation < 12; evaluation++) begin
      mid = (longint'(low) + longint'(high)) >> 1;
      horner = longint'(record[12]) << 18;
      for (int k = 11; k >= 1; k--) begin
        horner = scale_serial(horner, mid);
        if (k >= 2) horner = horner + (longint'(record[k]) << 18);
      end
      if (horner > (longint'(2) << 18)) high = 18'(mid);
      else low = 18'(mid);
    end
    x = 18'((19'(low) + 19'(high)) >> 1);
  endtask

  // Dd record of the ideal chain with the first decision forced low and high
  task automatic ideal_record(input real stage_gain, input real offset);
    int decisions [0:1][1:12];
    real residue, step;
    int d;

    step = (stage_gain - 1.0) * VREF;
    for (int side = 0; side < 2; side++) begin
      residue = 0.0;
      for (int k = 1; k <= 12; k++) begin
        d = (residue > THRESHOLD + offset) ? 1 : (residue < -THRESHOLD + offset) ? -1 : 0;
        if (k == 1) d = side ? 1 : -1;
        decisions[side][k] = d;
        residue = stage_gain * residue - d * step;
        if (k % 2 == 0) residue = -residue;
      end
    end
    for (int k = 2; k <= 12; k++)
      record[k] = (((k - 1) >> 1) % 2 ? -1 : 1) * (decisions[0][k] - decisions[1][k]);
  endtask

  // The record is written into the logic as the search starts, after the
  // calibration conversions last wrote it.
  task automatic search_record(output logic [17:0] low, output logic [17:0] high,
                               output logic [17:0] x, output int cycles);
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    rst_n = 1'b1;
    while (dut.mode != dut.SEARCH) begin
      @(posedge clk);
      #1;
    end
    for (int k = 2; k <= 12; k++) dut.difference[k] = 3'(record[k]);
    cycles = 0;
    while (!cal_done && cycles < 200) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    low = dut.radix_low;
    high = dut.radix_high;
    x = radix;
  endtask

  localparam int RECORDS = 600;

  task automatic check_search_records();
    int seed = 7;
    real gain_draw, offset_draw;
    int mismatches = 0;
    int at_bound = 0;
    int first_bad = -1;
    int cycles, slow_searches;
    logic [17:0] low, high, x, low_serial, high_serial, x_serial;

    slow_searches = 0;
    for (int n = 0; n < RECORDS; n++) begin
      if (n % 2 == 0) begin
        for (int k = 2; k <= 12; k++) record[k] = int'($urandom(seed) % 5) - 2;
      end else begin
        gain_draw = 1.85 + 0.17 * ($urandom(seed) % 1000) / 1000.0;
        offset_draw = 0.08 * (($urandom(seed) % 1000) / 500.0 - 1.0);
        ideal_record(gain_draw, offset_draw);
      end
      search_record(low, high, x, cycles);
      serial_search(low_serial, high_serial, x_serial);
      if (cycles != 12 * 3) slow_searches++;
      if (x_serial == 18'((19'(RADIX_LOW) + 19'(RADIX_HIGH)) >> 1) || low_serial == RADIX_LOW || high_serial == RADIX_HIGH)
        at_bound++;
      if ({low, high, x} !== {low_serial, high_serial, x_serial}) begin
        mismatches++;
        if (first_bad < 0) begin
          first_bad = n;
          $display("record %0d: chained %0d %0d %0d, serial %0d %0d %0d", n, low, high, x, low_serial, high_serial, x_serial);
        end
      end
    end
    check("search records", mismatches == 0 && slow_searches == 0,
          $sformatf("%0d of %0d records equal to the serial search (%0d touch a bound), %0d searches not 36 cycles",
                    RECORDS - mismatches, RECORDS, at_bound, slow_searches));
  endtask

  task automatic check_valid_pulses();
    int rises = 0;
    int longest = 0;
    int run_length = 0;
    int last_rise = -1;
    bit spacing_ok = 1'b1;
    bit seen;

    wait_valid(seen);
    for (int m = 0; m < 60; m++) begin
      @(posedge clk);
      #1;
      if (valid) begin
        run_length++;
        if (run_length == 1) begin
          if (last_rise >= 0 && m - last_rise != 12) spacing_ok = 1'b0;
          last_rise = m;
          rises++;
        end
      end else begin
        run_length = 0;
      end
      if (run_length > longest) longest = run_length;
    end
    check("valid", seen && longest == 1 && rises == 5 && spacing_ok,
          $sformatf("%0d pulses in 60 cycles, longest %0d cycle, every 12 cycles: %0d",
                    rises, longest, spacing_ok));
  endtask

  initial begin
    power_up(31.0 / 16.0, 0.0, "drawn gain");
    check_radix("drawn gain", 3e-4);
    check_valid_pulses();
    check_code("drawn gain", -0.85, 1'b1);
    check_code("drawn gain", -0.2, 1'b1);
    check_code("drawn gain", 0.3, 1'b1);
    check_code("drawn gain", 0.9, 1'b1);
    check_code("over-range", 1.05, 1'b0);
    check_code("over-range", -1.05, 1'b0);
    check_code("after over-range", 0.3, 1'b0);
    check_back_to_back(0.1234);
    check_back_to_back(-0.4325);

    power_up(1.925, 0.0, "low gain");
    check_radix("low gain", 3e-4);
    check_code("low gain", -0.85, 1'b0);
    check_code("low gain", -0.2, 1'b0);
    check_code("low gain", 0.3, 1'b0);
    check_code("low gain", 0.9, 1'b0);

    power_up(1.93, 0.06, "comparator offset");
    check_radix("comparator offset", 3e-4);
    check_code("comparator offset", -0.85, 1'b0);
    check_code("comparator offset", 0.9, 1'b0);

    check_async_reset();

    gain = 31.0 / 16.0;
    comparator_offset = 0.0;
    check_sequence(0.5);
    check_sequence(0.1);
    check_sequence(0.9);

    check_search_records();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic test failed");
    $finish;
  end

endmodule
