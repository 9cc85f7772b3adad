# flow/constraint.sdc: funl_trim inside the macro funl, for the stock OpenROAD flow (flow/run.sh) and its own
# OpenSTA run on the routed block. Times in ns, loads in pF (the sky130_fd_sc_hd Liberty units).
#
# Ports (the architecture, "Blocks and ports" and the signal-path figure):
#   TCLK            50 MHz test clock from the tester through a macro pin: 50 ohm source, 0.2 ns edges
#   RST_N, ENCAL    tester pins, asynchronous: each enters a two-flop synchroniser (RST_N asserts at once)
#   TC[2:0]         stored production code, static pins; reaches CODE through a mux only
#   CMP             funl_cmp's SR latch through a kit buf_2; it moves only after STROBE (a flop here) rises
#   CODE[2:0]       kit buf_2 to the bank's switches, and the macro's pins
#   SAMPLE          kit buf_2 and inv_2 to funl_sh;  SWAP, STROBE: a kit buf_2 each to funl_cmp
#   DONE            the macro's pin
current_design funl_trim

set period 20.0
create_clock -name TCLK -period $period [get_ports TCLK]
set_clock_uncertainty -setup 0.25 [get_clocks TCLK]
set_clock_uncertainty -hold 0.1 [get_clocks TCLK]

# 5% on every cell and net delay, early and late (the specification's slack rows).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads.
set tester_in [get_ports {TCLK RST_N ENCAL TC[*]}]
set_input_transition 0.2 $tester_in
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports CMP]
# a buf_2 input (2.3 fF; with the inv_2 on SAMPLE 6.8 fF) and up to 0.1 mm of wire to the analog leaves
set_load 0.02 [get_ports {SAMPLE SWAP STROBE}]
# CODE drives the bank's buf_2 and a macro pin, DONE a macro pin: wire to the macro's edge and the pin
set_load 0.05 [get_ports {CODE[*] DONE}]

# Tester inputs: 30% of the period for the tester's skew and the pins' wiring; at least 0 after the edge.
set_input_delay -clock TCLK -max [expr {0.3 * $period}] [get_ports {RST_N ENCAL TC[*]}]
set_input_delay -clock TCLK -min 0.0 [get_ports {RST_N ENCAL TC[*]}]
# CMP: STROBE's clock-to-output, its buf_2, the StrongARM's decision (at most 2 ns at ss_cold, the plan's
# budget), the SR latch and the buf_2 back: 6 ns with margin. The latch holds CMP while STROBE is low, so it
# never moves before the edge; 0 is the bound taken for hold.
set_input_delay -clock TCLK -max 6.0 [get_ports CMP]
set_input_delay -clock TCLK -min 0.0 [get_ports CMP]
# Outputs: settled within 70% of the period after the edge (the analog acts a cycle later at the earliest:
# the design notes' slot table), and not before the edge.
set_output_delay -clock TCLK -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock TCLK -min 0.0 [all_outputs]

# RST_N and ENCAL are asynchronous to TCLK and each enters a two-flop synchroniser (rst_q, enc_q), whose first
# flop may go metastable by design: hold is not checked, and the path to the first flop keeps a bound of half
# a period after the edge without the clock tree's latency (the tester's 6 ns above count in it, so 4 ns
# inside the block).
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports {RST_N ENCAL}]
# the synchronisers' first stage takes RST_N and ENCAL at any time: no hold check on them
set_false_path -hold -from [get_ports {RST_N ENCAL}]
