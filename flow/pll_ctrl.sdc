# pll_ctrl.sdc: constraints of the loop's logic (rtl/pll_ctrl.sv) for the ASAP7 flow (flow/run.sh).
# ASAP7's Liberty is in ps and fF: every time here is in ps, every capacitance in fF.
#
# Clocks: the logic clocks on three ports.
#   ref_clk  the 250 MHz reference (every register but the two counters' own).
#   ckdiv    div2's output, fout/2, the fast frequency counter's clock (pll_fcount u_fast). The logic
#            uses its count up to 1.0625 x 4.5 GHz / 2 = 2.39 GHz (pll_acq header); the counter is
#            timed at 416 ps, just above 2.4 GHz, the rate benches/model.py's cnt_fmax gives when the
#            logic states none. benches/flow.py fails when this period is longer than 1 / cnt_fmax.
#   fb       retime's output (the divider's output re-clocked), the slow count's clock (pll_fcount
#            u_slow). Its fastest is the top band at ff (about 13.9 GHz, pll_acq header) with the
#            divider's 10 % to spare (the architecture, section 2: divn counts right up to 1.1 x the
#            fastest band at ff), over N = 12: 1.27 GHz; timed at 780 ps, 1.28 GHz.
# The three are unrelated. Each count crosses into ref as a Gray code through two flops; each
# crossing keeps a bound (below) instead of a period.

set ref_period   4000.0
set ckdiv_period 416.0
set fb_period    780.0

create_clock -name ref_clk -period $ref_period   [get_ports ref_clk]
create_clock -name ckdiv   -period $ckdiv_period [get_ports ckdiv]
create_clock -name fb      -period $fb_period    [get_ports fb]

# Clock jitter and the tree's residue the estimates miss.
set_clock_uncertainty -setup 20.0 [all_clocks]
set_clock_uncertainty -hold  10.0 [all_clocks]

# The specification's 5 % derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports: each input driven as by a kit BUFx2 of the L flavour; each output loads the BUFx2 (L) through
# which each control reaches its block (the architecture, section 2), with its wire: 3 fF.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 3.0 [all_outputs]

# Inputs on ref: up (bbpd q, decided at most 150 ps after ref's rising edge, sampled on the falling
# edge), the register port (wr, addr, wdata) and the reset's release (recovery and removal on the
# ref registers). 20 % of the period each side for the outside.
set ref_inputs [get_ports {up wr addr[*] wdata[*] rstb}]
set_input_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $ref_inputs
set_input_delay -clock ref_clk -min 0.0 $ref_inputs

# Outputs on ref: codes and controls to the analog blocks and the read-back (rdata, combinational
# from addr).
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# Crossings, counter to ref: the Gray code reads right while its bits arrive at the first
# synchroniser flops within one count of each other, so each path from a counter's Gray register to
# its first flop is bounded by its own clock's period, clock latency aside; the hold check of an
# unrelated pair has no meaning.
set_max_delay -ignore_clock_latency -from [get_clocks ckdiv] -to [get_clocks ref_clk] $ckdiv_period
set_max_delay -ignore_clock_latency -from [get_clocks fb]    -to [get_clocks ref_clk] $fb_period
set_false_path -hold -from [get_clocks {ckdiv fb}] -to [get_clocks ref_clk]

# The reset into the counters' own domains: the counters run free and the logic reads only
# differences of their counts (pll_fcount header), so the cycle of their clock in which a counter
# leaves reset offsets every later count alike and does not matter.
set_false_path -from [get_ports rstb] -to [get_clocks {ckdiv fb}]
