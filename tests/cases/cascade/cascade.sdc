# The OR4s precharge while clk is high and evaluate while it is low. The low half holds the
# clock inverter, the first OR4's CLK to Z, the second's A to Z and the capturing flip-flop's
# setup, and the high half the inverter, the first OR4's precharge and the second's A setup.
# Each of these is 0.2 ns or less at typ (the calibration OR4 evaluated in 0.12 ns, the kit
# flip-flop's setup is 0.14 ns), so a 2 ns period leaves more than half of each 1 ns half free
# for any sane characterisation, and a failing setup here points at the Liberty's form rather
# than at a slow arc.
create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [all_clocks]

set_input_delay 0.0 -clock clk [get_ports d]
set_output_delay 0.0 -clock clk [get_ports q]

# The kit's flip-flop outputs carry a min_capacitance that a bare port would break.
set_load 0.005 [get_ports q]
