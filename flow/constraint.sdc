current_design naplait_block

# Bit period at 1.5 Gb/s
set clk_period 0.6667
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports CLK]

set_input_delay [expr $clk_period * $clk_io_pct] -clock clk [all_inputs -no_clocks]

# The serial outputs get no external budget. With a fifth of the period there, repair buffered
# the PRBS7 feedback to relieve PRBS_OUT and cost the loop 75 ps at the slow corner.
set_output_delay 0 -clock clk [all_outputs]
