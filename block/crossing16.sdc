# crossing16 constraints: one always-on clock; the switchable domain's bits
# and the sleep input arrive from outside the block.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set inputs [get_ports {din[*] sleep}]
# the launching domain's clock-to-output: 20% of the period at most, 0.5 ns at least
set_input_delay -max 2.0 -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs
set_input_transition 0.15 $inputs
set_output_delay -max 2.0 -clock clk [get_ports {dout[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {dout[*]}]
set_load 0.01 [get_ports {dout[*]}]
