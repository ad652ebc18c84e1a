# The OR4s precharge while clk is high and evaluate while it is low. Each 1 ns half holds one
# domino edge and the arcs around it, a few hundred picoseconds at typ, so a failing setup here
# points at the Liberty's form rather than at a slow arc.
create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [all_clocks]

set_input_delay 0.0 -clock clk [get_ports d]
set_output_delay 0.0 -clock clk [get_ports q]

# The kit's flip-flop outputs carry a min_capacitance that a bare port would break.
set_load 0.005 [get_ports q]
