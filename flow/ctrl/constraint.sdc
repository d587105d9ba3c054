# ctrl: a static decoder and power-down buffers, and the tuning loop's clocked part: CLK
# gated by PD, the chopper's fclk/2 flip-flop and the lock counter, all clocked by ck.
#
# The decoder's paths run from a code or power-down pin to an enable or power-down output,
# and are timed against a virtual clock that stands for the receiver's digital clock,
# whose registers drive pd, code0, code1 and tune. The clocked part runs on CLK, timed at
# the top of its range. The missing-clock flag comes from the tuning cell's one-shot, in
# step with neither clock; it is timed on the virtual clock like the other pins, which
# covers its path to the selects. The two clocks are asynchronous: PD and the flag reach
# the flip-flops only at their asynchronous resets, and a release close to a ck edge
# counts that edge or not (one period of the lock counter's 256).
current_design ctrl

# the receiver's digital clock: 50 MHz assumed (the specification names no rate)
set period 20.0
create_clock -name vclk -period $period

# CLK at the top of its range, 17.6 MHz
set ck_period 56.8
create_clock -name ck -period $ck_period [get_ports clk]
set_clock_groups -asynchronous -group vclk -group ck

set inputs [get_ports {pd code0 code1 tune mclk}]
set outputs [get_ports {en0 en1 en2 en3 enb0 enb1 enb2 enb3 pdo pdbo}]
set selects [get_ports {seli selt}]

# the receiver's register drives each pin: clock to output and its route to the macro,
# at most 3 ns and at least 0.2 ns after the edge
set_input_delay -clock vclk -max 3.0 $inputs
set_input_delay -clock vclk -min 0.2 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
# CLK from the reference clock's buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# the analog unit switches must have their new state 10 ns before the next edge, so the
# hop settles within the clock cycle; no lower bound on their timing (min 0)
set_output_delay -clock vclk -max 10.0 $outputs
set_output_delay -clock vclk -min 0.0 $outputs
# each output drives a few switch gates in the gm units and the route to them
set_load 0.02 $outputs

# the bias-current selects: from the pins as the enables, and from the lock counter's
# ck edge within 10 ns (a hand-over one period late is no fault, but it stays one)
set_output_delay -clock vclk -max 10.0 $selects
set_output_delay -clock vclk -min 0.0 $selects
set_output_delay -clock ck -max [expr {$ck_period - 10.0}] -add_delay $selects
set_output_delay -clock ck -min 0.0 -add_delay $selects
# a few switch gates in the bias block
set_load 0.02 $selects

# the tuning cell's clock generator and chopper switches: ck and the chopper phase within
# 10 ns of CLK's edge, a sixth of the period (the generator's dead time and the chopper's
# settling take the rest). The chopper phase moves on ck's rise alone; ck on both edges,
# each held to the next edge of either sense, half a period away
set_output_delay -clock ck -max [expr {$ck_period - 10.0}] [get_ports {chp chpb}]
set_output_delay -clock ck -min 0.0 [get_ports {chp chpb}]
set_output_delay -clock ck -max [expr {$ck_period / 2 - 10.0}] [get_ports ck]
set_output_delay -clock ck -clock_fall -max [expr {$ck_period / 2 - 10.0}] -add_delay [get_ports ck]
set_output_delay -clock ck -min 0.0 [get_ports ck]
set_output_delay -clock ck -clock_fall -min 0.0 -add_delay [get_ports ck]
# ck: the non-overlapping generator's gates; chp, chpb: a few switch gates each
set_load 0.02 [get_ports ck]
set_load 0.03 [get_ports {chp chpb}]

# 5% on-chip variation on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
