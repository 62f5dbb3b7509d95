module adc_logic (
  input  logic clk,
  input  logic rst_n
  output logic run
);
endmodule
