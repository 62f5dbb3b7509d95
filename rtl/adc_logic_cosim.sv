module adc_logic_cosim (
  input  logic [3:0]  inputs,
  output logic [30:0] controls,
  output logic [17:0] radix
);

  logic clk, rst_n, hi, lo;
  logic run, samp_in, cal, amp_a, amp_b, force_d1, force_hi, rst_a, rst_b;
  logic valid, cal_done;
  logic [9:0] code, code_uncal;

  assign {clk, rst_n, hi, lo} = inputs;
  // d_cosim takes each vector msb first. The outputs are split in two because
  // the vlnggen shim tests bits with (1 << i), which reads bit 31 and above
  // wrongly, and both halves stay below 32 bits so Verilator keeps their order.
  assign controls = {run, samp_in, cal, amp_a, amp_b, force_d1, force_hi, rst_a, rst_b,
                     valid, cal_done, code, code_uncal};

  adc_logic logic_core (
    .clk, .rst_n, .hi, .lo,
    .run, .samp_in, .cal, .amp_a, .amp_b, .force_d1, .force_hi, .rst_a, .rst_b,
    .valid, .cal_done, .code, .code_uncal, .radix
  );

endmodule
