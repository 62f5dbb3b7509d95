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

  localparam int FRAC = 18;
  localparam int WIDTH = 24;

  localparam int WAIT_CYCLES = 96;
  localparam int WARM_CYCLES = 12;
  localparam int EVALUATIONS = 12;

  // horner steps of one evaluation, chained in the search
  localparam int STEPS = 11;
  localparam int STAGES = 4;
  localparam int SEARCH_CYCLES = (STEPS + STAGES - 1) / STAGES;

  // radix limits and drawn radix 16/31, as 18-bit fractions
  localparam logic [17:0] RADIX_LOW = 18'd125829;
  localparam logic [17:0] RADIX_HIGH = 18'd146801;
  localparam logic [17:0] RADIX_DRAWN = 18'd135300;

  typedef enum logic [2:0] {
    RESET,
    WARMUP,
    CAL_LOW,
    CAL_HIGH,
    CAL_TAIL,
    SEARCH,
    CONVERT
  } mode_t;

  // reset release synchroniser
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign rst_sync_n = reset_sync[1];

  mode_t      mode, mode_next;
  logic [3:0] cycle, cycle_next;
  logic [6:0] count, count_next;

  // sequencer
  function automatic logic converting(mode_t phase_mode);
    return phase_mode == CAL_LOW || phase_mode == CAL_HIGH || phase_mode == CONVERT;
  endfunction

  always_comb begin
    mode_next = mode;
    cycle_next = (cycle == 4'd11) ? 4'd0 : cycle + 4'd1;
    count_next = count;
    case (mode)
      RESET: begin
        mode_next = WARMUP;
        cycle_next = 4'd0;
        count_next = 7'd0;
      end
      WARMUP: begin
        cycle_next = 4'd0;
        count_next = count + 7'd1;
        if (count == 7'(WAIT_CYCLES - 1)) begin
          mode_next = CAL_LOW;
          count_next = 7'd0;
        end
      end
      CAL_LOW: if (cycle == 4'd11) mode_next = CAL_HIGH;
      CAL_HIGH: if (cycle == 4'd11) mode_next = CAL_TAIL;
      // one more clocked cycle 0 gives d12 of the second calibration conversion
      CAL_TAIL: begin
        mode_next = SEARCH;
        cycle_next = 4'd0;
      end
      SEARCH: begin
        cycle_next = (cycle == 4'(SEARCH_CYCLES - 1)) ? 4'd0 : cycle + 4'd1;
        if (cycle == 4'(SEARCH_CYCLES - 1)) begin
          count_next = count + 7'd1;
          if (count == 7'(EVALUATIONS - 1)) begin
            mode_next = CONVERT;
            count_next = 7'd0;
          end
        end
      end
      CONVERT: ;
      default: mode_next = RESET;
    endcase
  end

  // phase-2 controls for the coming cycle
  logic converting_next, calibrating_next, clocked_next, amplifying_next;

  assign converting_next = converting(mode_next);
  assign calibrating_next = mode_next == CAL_LOW || mode_next == CAL_HIGH;
  assign clocked_next = converting_next || mode_next == CAL_TAIL || (mode_next == WARMUP && count_next < 7'(WARM_CYCLES));
  assign amplifying_next = converting_next && cycle_next != 4'd0;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      mode <= RESET;
      cycle <= 4'd0;
      count <= 7'd0;
      run <= 1'b0;
      samp_in <= 1'b0;
      cal <= 1'b0;
      amp_a <= 1'b0;
      amp_b <= 1'b0;
      force_d1 <= 1'b0;
      force_hi <= 1'b0;
    end else begin
      mode <= mode_next;
      cycle <= cycle_next;
      count <= count_next;
      run <= clocked_next;
      // every clocked cycle in which no array amplifies is a sampling cycle, so the ota
      // outputs stay shorted through the warm-up and the calibration tail as in cycle 0
      samp_in <= clocked_next && !amplifying_next;
      cal <= calibrating_next && cycle_next == 4'd0;
      amp_a <= converting_next && cycle_next[0];
      amp_b <= converting_next && !cycle_next[0] && cycle_next != 4'd0;
      force_d1 <= calibrating_next && cycle_next == 4'd1;
      force_hi <= mode_next == CAL_HIGH && cycle_next == 4'd1;
    end

  // phase-1 controls and decisions on the falling edge
  // The paths from the rising-edge state into these flops and from them into
  // the datapath are half-cycle paths, so time them against half the period.
  logic decision_hi, decision_lo;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      rst_a <= 1'b1;
      rst_b <= 1'b1;
      decision_hi <= 1'b0;
      decision_lo <= 1'b0;
    end else begin
      // Array B is also cleared in cycle 0, because the last residue that it held through
      // cycle 0 moved the next first residue by about 1 mV per volt.
      if (converting_next) begin
        rst_a <= !cycle_next[0];
        rst_b <= cycle_next[0] || cycle_next == 4'd0;
      end else begin
        rst_a <= 1'b1;
        rst_b <= mode_next != CAL_TAIL;
      end
      decision_hi <= hi;
      decision_lo <= lo;
    end

  // signed decision with its parity
  logic parity;
  logic signed [1:0] decision, weighted;

  always_comb begin
    decision = 2'sd0;
    if (decision_hi && !decision_lo) decision = 2'sd1;
    if (decision_lo && !decision_hi) decision = -2'sd1;
    weighted = parity ? -decision : decision;
  end

  // which decision the last falling edge took
  logic       pending;
  mode_t      pending_mode;
  mode_t      taken_mode;
  logic [3:0] k;
  logic       take;

  always_comb begin
    k = cycle;
    take = 1'b0;
    taken_mode = mode;
    if (converting(mode) && cycle != 4'd0) take = 1'b1;
    if ((converting(mode) && cycle == 4'd0) || mode == CAL_TAIL) begin
      k = 4'd12;
      take = pending;
      taken_mode = pending_mode;
    end
  end

  // multiply and truncate to 18 fraction bits
  function automatic logic signed [WIDTH-1:0] scale(logic signed [WIDTH-1:0] value, logic [17:0] factor);
    logic signed [WIDTH+FRAC:0] full;
    full = value * $signed({1'b0, factor});
    return WIDTH'(full >>> FRAC);
  endfunction

  // The search evaluates f(x) + 2 in Horner form, STAGES multiply-adds a cycle,
  // and starts each evaluation from Dd12 in its register. The first stage also
  // updates the conversion weight, which starts at 1 - x, so the code sum
  // carries the (1 - x) scale and needs no final multiply.
  logic signed [WIDTH-1:0] horner, weight, product;
  logic signed [WIDTH-1:0] chain [0:STAGES];
  logic [17:0] radix_low, radix_high, radix_mid;
  logic signed [2:0] difference [2:12];

  assign radix_mid = 18'((19'(radix_low) + 19'(radix_high)) >> 1);

  always_comb begin
    int step;

    chain[0] = (cycle == 4'd0) ? WIDTH'(difference[12]) <<< FRAC : horner;
    for (int stage = 0; stage < STAGES; stage++) begin
      if (stage == 0) begin
        product = (mode == SEARCH) ? scale(chain[0], radix_mid) : scale(weight, radix);
        chain[1] = product;
      end else begin
        chain[stage + 1] = scale(chain[stage], radix_mid);
      end
      step = STAGES * int'(cycle) + stage;
      if (step < STEPS - 1) chain[stage + 1] = chain[stage + 1] + (WIDTH'(difference[STEPS - step]) <<< FRAC);
    end
  end

  // bisection on the last step
  logic signed [WIDTH-1:0] horner_final;
  logic [17:0] search_low, search_high;

  assign horner_final = chain[(STEPS - 1) % STAGES + 1];

  always_comb
    if (horner_final > (WIDTH'(2) <<< FRAC)) begin
      search_low = radix_low;
      search_high = radix_mid;
    end else begin
      search_low = radix_mid;
      search_high = radix_high;
    end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      for (int i = 2; i <= 12; i++) difference[i] <= 3'sd0;
      horner <= '0;
      radix_low <= RADIX_LOW;
      radix_high <= RADIX_HIGH;
      radix <= RADIX_DRAWN;
      cal_done <= 1'b0;
    end else begin
      if (take && k >= 4'd2 && taken_mode == CAL_LOW) difference[k] <= 3'(weighted);
      if (take && k >= 4'd2 && taken_mode == CAL_HIGH) difference[k] <= difference[k] - 3'(weighted);

      if (mode == CAL_TAIL) begin
        radix_low <= RADIX_LOW;
        radix_high <= RADIX_HIGH;
      end

      if (mode == SEARCH && cycle < 4'(SEARCH_CYCLES - 1)) horner <= chain[STAGES];

      if (mode == SEARCH && cycle == 4'(SEARCH_CYCLES - 1)) begin
        radix_low <= search_low;
        radix_high <= search_high;
        if (count == 7'(EVALUATIONS - 1)) begin
          radix <= 18'((19'(search_low) + 19'(search_high)) >> 1);
          cal_done <= 1'b1;
        end
      end
    end

  // drawn weights (15/31) (16/31)^(k-1) for the uncalibrated code
  function automatic logic [17:0] drawn_weight(logic [3:0] index);
    case (index)
      4'd1: return 18'd126844;
      4'd2: return 18'd65468;
      4'd3: return 18'd33790;
      4'd4: return 18'd17440;
      4'd5: return 18'd9001;
      4'd6: return 18'd4646;
      4'd7: return 18'd2398;
      4'd8: return 18'd1238;
      4'd9: return 18'd639;
      4'd10: return 18'd330;
      4'd11: return 18'd170;
      4'd12: return 18'd88;
      default: return 18'd0;
    endcase
  endfunction

  function automatic logic signed [WIDTH-1:0] add_term(logic signed [WIDTH-1:0] sum,
                                                       logic signed [1:0] sign,
                                                       logic [17:0] term);
    if (sign > 0) return sum + WIDTH'(term);
    if (sign < 0) return sum - WIDTH'(term);
    return sum;
  endfunction

  // round to 10 bits and clip
  function automatic logic [9:0] to_code(logic signed [WIDTH-1:0] sum);
    logic signed [WIDTH-1:0] value;
    value = ((sum + WIDTH'(256)) >>> 9) + WIDTH'(512);
    if (value < 0) return 10'd0;
    if (value > WIDTH'(1023)) return 10'd1023;
    return value[9:0];
  endfunction

  // correction
  logic signed [WIDTH-1:0] sum, sum_uncal, sum_final, sum_uncal_final;

  assign sum_final = add_term(sum, weighted, weight[17:0]);
  assign sum_uncal_final = add_term(sum_uncal, weighted, drawn_weight(k));

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      pending <= 1'b0;
      pending_mode <= RESET;
      parity <= 1'b0;
      weight <= '0;
      sum <= '0;
      sum_uncal <= '0;
      code <= 10'd0;
      code_uncal <= 10'd0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (take && k == 4'd12) begin
        pending <= 1'b0;
        if (taken_mode == CONVERT) begin
          code <= to_code(sum_final);
          code_uncal <= to_code(sum_uncal_final);
          valid <= 1'b1;
        end
      end

      if (converting(mode) && cycle == 4'd0) begin
        weight <= WIDTH'(19'h40000 - 19'(radix));
        sum <= '0;
        sum_uncal <= '0;
        parity <= 1'b0;
      end else if (take && k <= 4'd11) begin
        sum <= sum_final;
        sum_uncal <= sum_uncal_final;
        weight <= product;
        if (!k[0]) parity <= !parity;
      end

      if (converting(mode) && cycle == 4'd11) begin
        pending <= 1'b1;
        pending_mode <= mode;
      end
    end

endmodule
