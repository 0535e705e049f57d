# Timing constraints of the sequencer (rtl/seq.sv) for the OpenROAD flow.
#
# TCLK runs at up to 12.5 MHz (80 ns). It is constrained at 40 ns (25 MHz), twice the
# fastest tester clock: a path that meets 40 ns here keeps 40 ns more at the tester's
# 80 ns, for the tester's own clock jitter and the kit's model spread.
current_design seq

set clk_period 40.0
create_clock -name tclk -period $clk_period [get_ports tclk]
set_clock_uncertainty 0.25 [get_clocks tclk]
# The tester's clock and reset come through 50 ohm with 1 ns edges.
set_input_transition 1.0 [get_ports {tclk rstn}]

# rstn is asynchronous to TCLK by design: it asserts the flops asynchronously, and its
# release reaches the state through the two-flop synchroniser (rst_ok). The state flops
# (code, run, done) see rstn's release while rst_ok is low, when each holds its reset
# value as its D input, so no release time relative to TCLK is required of rstn. (The
# input delay only gives every input one; the false path takes rstn out of timing.)
set_input_delay 0.0 -clock tclk [get_ports rstn]
set_false_path -from [get_ports rstn]

# code, run and done drive the kit buffers in front of the test DAC and its mux; they have
# the rest of the 80 ns step to settle through the analog path. Budget: 20 % of the
# constrained period after the clock edge, and hold against a zero delay.
set_output_delay -max [expr {$clk_period * 0.2}] -clock tclk [get_ports {code[*] run done}]
set_output_delay -min 0.0 -clock tclk [get_ports {code[*] run done}]
# Load: a sky130_fd_sc_hd__buf_2 input (1.7 fF) and the wire to it.
set_load 0.01 [get_ports {code[*] run done}]
