current_design gm_search

# CLOCK
create_clock -name ref_clk -period 20 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ref_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# rst_n comes from the power-on reset and the outputs go to the oscillator's code switches,
# so a fifth of the period on each side is a placement budget rather than a neighbour's timing.
set_input_delay 4 -clock ref_clk [get_ports rst_n]
set_output_delay 4 -clock ref_clk [get_ports {gm[*] done weak}]

# trip and over are the detector's asynchronous levels, each taken by a two-stage synchroniser.
# The input delay only makes them timed start points, the maximum delay then keeps their wires
# bounded and hold does not apply.
set_input_delay 0 -clock ref_clk [get_ports {trip over}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {trip over}]
set_false_path -hold -from [get_ports {trip over}]
