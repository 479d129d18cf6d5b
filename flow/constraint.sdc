current_design naplait_block

# Bit period at 1.5 Gb/s
set clk_period 0.6667
# External budget at every data port
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports CLK]

# Inputs settle a fifth of the period after the edge and may change at the edge itself
set_input_delay -max [expr $clk_period * $clk_io_pct] -clock clk [all_inputs -no_clocks]
set_input_delay -min 0 -clock clk [all_inputs -no_clocks]

# The receiver takes a fifth of the period as set-up and needs no hold
set_output_delay -max [expr $clk_period * $clk_io_pct] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
