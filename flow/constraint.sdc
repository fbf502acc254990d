# Calibration logic constraints

current_design snica_cal

set clk_period 5000.0
set io_delay [expr {$clk_period * 0.2}]

# ckm at 200 kHz
create_clock -name ckm -period $clk_period [get_ports clk]

# ports
set_input_delay $io_delay -clock ckm [all_inputs -no_clocks]
set_output_delay $io_delay -clock ckm [all_outputs]

# derate cells and wires by 5 % either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
