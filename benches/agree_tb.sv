`timescale 1ns / 1ps

module agree_tb;

  localparam real PERIOD = 1000.0 / 6.0;

  logic clk = 1'b0;
  logic run = 1'b1;
  logic samp_in = 1'b0;
  logic amp_a = 1'b0;
  logic hi, lo;

  analog_model model (
    .clk, .run, .samp_in, .cal(1'b0), .amp_a, .amp_b(1'b0), .force_d1(1'b0), .force_hi(1'b0),
    .rst_a(1'b0), .rst_b(1'b0), .hi, .lo
  );

  always #(PERIOD / 2.0) clk = !clk;

  // one conversion a point: array a samples vin, then amplifies it with the given decision
  initial begin
    string path;
    int file, index, decision, count;
    real vin;

    if (!$value$plusargs("points=%s", path)) $fatal(1, "agree_tb: no +points file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "agree_tb: cannot open %s", path);
    index = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %d\n", vin, decision);
      if (count <= 0) break;
      if (count != 2 || decision < -1 || decision > 1) $fatal(1, "agree_tb: point %0d not parsed", index);

      @(posedge clk);
      samp_in = 1'b1;
      amp_a = 1'b0;
      model.vin = vin;

      // the comparators decide 1 ns after the edge, and the point's decision replaces theirs
      @(posedge clk);
      samp_in = 1'b0;
      amp_a = 1'b1;
      #2;
      model.hi = decision > 0;
      model.lo = decision < 0;

      @(negedge clk);
      #1;
      $display("result_residue %0d %.9f", index, model.residue);
      index++;
    end
    $fclose(file);
    $display("result_points %0d", index);
    $finish;
  end

endmodule
