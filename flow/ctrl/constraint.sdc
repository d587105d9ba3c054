# ctrl: a static decoder with no clock. Every path runs from a code or power-down pin to
# an enable or power-down output, and is timed against a virtual clock that stands for
# the receiver's digital clock, whose registers drive pd, code0 and code1.
current_design ctrl

# the receiver's digital clock: 50 MHz assumed (the specification names no rate)
set period 20.0
create_clock -name vclk -period $period

set inputs [get_ports {pd code0 code1}]
set outputs [get_ports {en0 en1 en2 en3 enb0 enb1 enb2 enb3 pdo pdbo}]

# the receiver's register drives each pin: clock to output and its route to the macro,
# at most 3 ns and at least 0.2 ns after the edge
set_input_delay -clock vclk -max 3.0 $inputs
set_input_delay -clock vclk -min 0.2 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# the analog unit switches must have their new state 10 ns before the next edge, so the
# hop settles within the clock cycle; no lower bound on their timing (min 0)
set_output_delay -clock vclk -max 10.0 $outputs
set_output_delay -clock vclk -min 0.0 $outputs
# each output drives a few switch gates in the gm units and the route to them
set_load 0.02 $outputs

# 5% on-chip variation on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
