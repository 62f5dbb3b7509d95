`timescale 1ns / 1ps

// analog_model without parameters against the ideal stage of the logic test,
// both driven by the real logic: every decision and residue must be identical
module ideal_check_tb;

  localparam real PERIOD = 1000.0 / 6.0;
  localparam real GAIN = 31.0 / 16.0;
  localparam real STEP = GAIN - 1.0;
  localparam real THRESHOLD = 0.25;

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

  always #(PERIOD / 2.0) clk = !clk;

  // reference stage
  logic ref_hi = 1'b0;
  logic ref_lo = 1'b0;
  real sample_a = 0.0, sample_b = 0.0, sample_comparator = 0.0, residue = 0.0;
  int decisions = 0;
  int residues = 0;
  int mismatches = 0;

  always @(posedge clk)
    if (run) begin
      #1;
      ref_hi = sample_comparator > THRESHOLD;
      ref_lo = sample_comparator < -THRESHOLD;
      #1;
      decisions++;
      if (hi !== ref_hi || lo !== ref_lo) begin
        mismatches++;
        $display("decision mismatch at %0t: model %b%b, ideal %b%b", $time, hi, lo, ref_hi, ref_lo);
      end
    end

  always @(negedge clk)
    if (run) begin
      logic dpos, dneg;
      real dac;

      dpos = force_d1 ? force_hi : ref_hi;
      dneg = force_d1 ? !force_hi : ref_lo;
      dac = (dpos && !dneg) ? 1.0 : (dneg && !dpos) ? -1.0 : 0.0;

      if (samp_in) begin
        sample_a = cal ? 0.0 : model.vin;
        sample_comparator = model.vin;
      end else if (amp_a) begin
        residue = GAIN * sample_a - dac * STEP;
        sample_b = residue;
        sample_comparator = residue;
      end else if (amp_b) begin
        residue = -(GAIN * sample_b - dac * STEP);
        sample_a = residue;
        sample_comparator = residue;
      end else begin
        sample_comparator = 0.0;
      end
      #1;
      if (amp_a || amp_b) begin
        residues++;
        if (model.residue != residue) begin
          mismatches++;
          $display("residue mismatch at %0t: model %.17g, ideal %.17g", $time, model.residue, residue);
        end
      end
    end

  initial begin
    int conversions;

    model.vin = 0.0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait (cal_done);

    // inputs a little beyond full scale, with steps that miss every code centre
    conversions = 0;
    for (real v = -1.03; v < 1.03; v += 0.0137) begin
      @(posedge valid);
      model.vin = v;
      conversions++;
    end
    repeat (2) @(posedge valid);

    $display("ideal check: %0d conversions, %0d decisions, %0d residues, %0d mismatches, radix %0d",
             conversions, decisions, residues, mismatches, radix);
    if (mismatches != 0 || residues < 10 * conversions) $fatal(1, "analog_model differs from the ideal stage");
    $finish;
  end

endmodule
