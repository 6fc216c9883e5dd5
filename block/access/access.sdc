current_design access

# The clock is virtual because CTS would rewire CLK of our dont_touch registers
# (ODB-0370). The clk net is then routed as a signal net.
create_clock -name clk -period 10

set_input_delay 2 -clock clk [all_inputs]
set_output_delay 2 -clock clk [all_outputs]
