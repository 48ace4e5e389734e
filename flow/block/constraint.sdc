# pf_block is purely combinational: a virtual clock times every input-to-output
# path (no clock net, so CTS has nothing to build).
set clk_period 5.0
create_clock -name vclk -period $clk_period
set io_delay [expr {0.2 * $clk_period}]
set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]
# inputs are driven by an inv_1 of our own library, outputs see 5 fF
set_driving_cell -lib_cell inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
