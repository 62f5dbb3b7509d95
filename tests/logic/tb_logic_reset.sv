`timescale 1ns / 1ps

module tb_logic_reset;

  localparam real PERIOD = 1000.0 / 6.0;
  localparam int RESET_CYCLES = 4;

  // long enough to pass the wait, the calibration, the search and some conversions
  localparam int RUN_CYCLES = 400;

  // every register and input starts unknown
  logic clk = 1'b0;
  logic rst_n;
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

  always #(PERIOD / 2.0) clk = !clk;

  // output bits in a fixed order, with their names
  localparam int BITS = 49;

  function automatic logic [BITS-1:0] outputs();
    return {run, samp_in, cal, amp_a, amp_b, force_d1, force_hi, rst_a, rst_b,
            valid, cal_done, code, code_uncal, radix};
  endfunction

  function automatic string bit_name(int index);
    string names [11] = '{"run", "samp_in", "cal", "amp_a", "amp_b", "force_d1", "force_hi",
                          "rst_a", "rst_b", "valid", "cal_done"};
    if (index >= 38) return names[BITS - 1 - index];
    if (index >= 28) return $sformatf("code[%0d]", index - 28);
    if (index >= 18) return $sformatf("code_uncal[%0d]", index - 18);
    return $sformatf("radix[%0d]", index);
  endfunction

  // decisions after reset from a fixed pseudo-random sequence
  logic [15:0] lfsr = 16'hace1;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      #1;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      hi = lfsr[0] && !lfsr[1];
      lo = lfsr[1] && !lfsr[0];
    end

  logic [BITS-1:0] unknown = '0;
  int edges = 0;
  bit released = 1'b0;

  function automatic void mark(logic [BITS-1:0] value);
    for (int i = 0; i < BITS; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) unknown[i] = 1'b1;
  endfunction

  // The outputs are read at each edge, before the registers update, and again
  // just after it, so an output that is unknown for one half cycle is caught.
  always @(clk)
    if (released) begin
      mark(outputs());
      #1;
      mark(outputs());
      edges++;
    end

  initial begin
    int count;

    #(PERIOD / 4.0);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    @(negedge clk);
    #1;
    hi = 1'b0;
    lo = 1'b0;
    rst_n = 1'b1;
    released = 1'b1;

    repeat (RUN_CYCLES) @(posedge clk);
    #2;

    count = 0;
    for (int i = BITS - 1; i >= 0; i--)
      if (unknown[i]) begin
        count++;
        $display("unknown after reset: %s", bit_name(i));
      end
    $display("edges checked: %0d", edges);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
