current_design adc_logic

set clk_period 166.667
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decisions arrive in phase 1 and are taken at the falling edge
set_input_delay $io_delay -clock clk [get_ports {hi lo}]

# rst_n is asynchronous and reaches only the two synchroniser flops. The
# other flops reset from the synchroniser's output, which is timed as usual.
set_false_path -from [get_ports rst_n]

# The phase-2 controls go into latches that close at the end of phase 1, so
# they must settle before the falling edge. rst_a and rst_b leave on the
# falling edge into latches that close at the rising edge. Both are half-cycle
# paths, as are the internal paths between the two edges.
set_output_delay $io_delay -clock clk -clock_fall \
  [get_ports {run samp_in cal amp_a amp_b force_d1 force_hi}]
set_output_delay $io_delay -clock clk [get_ports {rst_a rst_b}]

# results to the microcontroller, one cycle
set_output_delay $io_delay -clock clk \
  [get_ports {valid cal_done code[*] code_uncal[*] radix[*]}]
