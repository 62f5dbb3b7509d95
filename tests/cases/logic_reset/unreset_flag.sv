module adc_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hi,
  input  logic        lo,
  output logic        run,
  output logic        samp_in,
  output logic        cal,
  output logic        amp_a,
  output logic        amp_b,
  output logic        force_d1,
  output logic        force_hi,
  output logic        rst_a,
  output logic        rst_b,
  output logic        valid,
  output logic        cal_done,
  output logic [9:0]  code,
  output logic [9:0]  code_uncal,
  output logic [17:0] radix
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {run, samp_in, cal, amp_a, amp_b, force_d1, force_hi, rst_a, rst_b, valid} <= '0;
      {code, code_uncal, radix} <= '0;
    end else begin
      run <= 1'b1;
      valid <= hi;
      code <= code + 10'd1;
    end

  // cal_done has no reset and is never loaded, because hi and lo are never both high
  always_ff @(posedge clk)
    if (hi && lo) cal_done <= 1'b1;

endmodule
