# ==============================================================================
# constraint.sdc  clock and ports of the test block, timed at ss, 100 C, 3.0 V
# ==============================================================================

current_design tuvex_block

# 10 ns: a flip-flop's CLK to Q (at most 1.00 ns at ss, the locked limit of
# the TG, C2MOS and TSPC flip-flops alike) and three cell stages fit with room
# to spare
set clk_period 10.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
