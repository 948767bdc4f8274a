# sinc3 decimator: 6.5 MHz, the modulator's clock
current_design sinc3

set period 153.85
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# bs leaves the retime block's flip-flop on CLK's falling edge (spice/retime.spice): it changes
# half a period after the rising edge, plus the flip-flop's delay and the wire (10 ns allowed)
set_input_delay -clock clk -max [expr {$period / 2 + 10.0}] [get_ports bs]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports bs]
# rst_n: the chip's reset synchroniser on this clock releases it after a rising edge; recovery
# and removal are timed, with the release anywhere from the edge to a fifth of the period
set_input_delay -clock clk -max [expr {$period * 0.2}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
# dout and dvalid are read at the next rising edge by the chip's logic: a fifth of the period for it
set_output_delay -clock clk -max [expr {$period * 0.2}] [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*] dvalid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {bs rst_n clk}]
set_load 0.02 [all_outputs]

# 5 % on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
