`timescale 1ns / 1ps

module model_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic hi, lo;
  logic run, samp_in, cal, amp_a, amp_b, force_d1, force_hi, rst_a, rst_b;
  logic valid, cal_done;
  logic [9:0] code, code_uncal;
  logic [17:0] radix;

  adc_logic logic_block (
    .clk, .rst_n, .hi, .lo,
    .run, .samp_in, .cal, .amp_a, .amp_b, .force_d1, .force_hi, .rst_a, .rst_b,
    .valid, .cal_done, .code, .code_uncal, .radix
  );

  analog_model model (
    .clk, .run, .samp_in, .cal, .amp_a, .amp_b, .force_d1, .force_hi, .rst_a, .rst_b,
    .hi, .lo
  );

  localparam real FULL_SCALE = 1.0;
  localparam real LSB = 2.0 * FULL_SCALE / 1024.0;
  localparam real PI = 3.141592653589793;

  real clock_mhz = 6.0;
  real period = 1000.0 / 6.0;

  // The half period is rounded to the 1 ps time step here, so that the sine
  // frequency below is computed from the clock that actually runs and the
  // record stays coherent.
  /* verilator lint_off ZERODLY */
  initial begin
    void'($value$plusargs("clock_mhz=%f", clock_mhz));
    if (clock_mhz <= 0.0) $fatal(1, "model_tb: clock_mhz must be positive");
    period = 2.0 * $rtoi(500.0 / clock_mhz * 1000.0 + 0.5) / 1000.0;
    forever begin
      #(period / 2.0) clk = 1'b1;
      #(period / 2.0) clk = 1'b0;
    end
  end
  /* verilator lint_on ZERODLY */

  // input of the running record, updated on every rising edge for the
  // sampling edge half a period later
  typedef enum logic [1:0] {IDLE, RAMP, SINE} record_t;

  record_t record_kind = IDLE;
  real record_start = 0.0;
  real ramp_low = 0.0;
  real ramp_slope = 0.0;
  real sine_amplitude = 0.0;
  real sine_frequency = 0.0;

  always @(posedge clk) begin
    real t;
    t = $realtime + period / 2.0 - record_start;
    case (record_kind)
      RAMP: model.vin = ramp_low + ramp_slope * t;
      SINE: model.vin = sine_amplitude * $sin(2.0 * PI * sine_frequency * t);
      default: model.vin = 0.0;
    endcase
  end

  // wait for a valid code, with a limit in clock cycles
  task automatic next_code();
    int cycles;
    cycles = 0;
    do begin
      @(posedge clk);
      #1;
      cycles++;
      if (cycles > 30) $fatal(1, "model_tb: no valid code within 30 cycles");
    end while (!valid);
  endtask

  task automatic write_codes(input string path, input int count);
    int file;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    // the first codes belong to conversions sampled before the record started
    repeat (2) next_code();
    for (int i = 0; i < count; i++) begin
      next_code();
      $fdisplay(file, "%0d %0d", code, code_uncal);
    end
    $fclose(file);
  endtask

  initial begin
    string ramp_path, sine_path;
    int hits, samples, cycles, ramp_codes;
    real conversion_ns, margin;

    hits = 64;
    samples = 2048;
    cycles = 1021;
    margin = 0.02;
    void'($value$plusargs("hits=%d", hits));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("margin=%f", margin));
    if (hits < 1 || samples < 8 || cycles < 1 || 2 * cycles >= samples)
      $fatal(1, "model_tb: bad record length");

    // power-up and the logic's own calibration
    model.vin = 0.0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (400) begin
      @(posedge clk);
      if (cal_done) break;
    end
    if (!cal_done) $fatal(1, "model_tb: no cal_done within 400 cycles");
    $display("radix = %0d", radix);
    conversion_ns = 12.0 * period;

    // ramp over full scale and a margin at each end, hits codes per LSB
    if ($value$plusargs("ramp=%s", ramp_path)) begin
      ramp_low = -FULL_SCALE * (1.0 + margin);
      ramp_codes = int'(2.0 * FULL_SCALE * (1.0 + margin) / LSB);
      ramp_slope = LSB / (hits * conversion_ns);
      record_start = $realtime;
      record_kind = RAMP;
      write_codes(ramp_path, ramp_codes * hits);
      record_kind = IDLE;
    end

    // coherent sine at -1 dBFS
    if ($value$plusargs("sine=%s", sine_path)) begin
      sine_amplitude = FULL_SCALE * 10.0 ** (-1.0 / 20.0);
      sine_frequency = real'(cycles) / (samples * conversion_ns);
      record_start = $realtime;
      record_kind = SINE;
      write_codes(sine_path, samples);
      record_kind = IDLE;
    end

    $finish;
  end

endmodule
