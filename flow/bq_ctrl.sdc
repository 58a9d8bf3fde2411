# bq_ctrl timing constraints: the stock flow (flow/ctrl_flow.sh) and its own sign-off STA.
# CLK is the board clock at the macro's pin (architecture, bench reference: 500 kHz, 2 ns edges);
# the comparator (bq_cmp through bq_clkgen) is clocked from the same pin, so BS counts from it.
set period 2000.0

create_clock -name clk -period $period [get_ports CLK]
# board clock: 2 ns edges 0 to 100 %, 1.2 ns between the Liberty's 20 and 80 % thresholds
set_input_transition 1.2 [get_ports CLK]
# margin on the board clock's edge jitter; hold keeps a small one of its own
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# once the tree is built (the flow's post-tree step and the sign-off STA) the clock is propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# inputs: BS from the comparator's latch (custom gates about as strong as inv_1); the host's
# pins through the top macro's wiring, taken as a buf_2
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports BS]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {START MODE RST_N}]
# outputs: wiring to the analog macro's switch gates (LOOP_RST) or the top macro's pins, 50 fF
set_load 0.05 [all_outputs]

# BS: the comparator decides on the rising CLK edge; its bit changes at least 5 ns and at most
# 100 ns after that edge at the pin, and is taken on the next rising edge. (A bit as late as
# the cmp_delay row's 300 ns bound at 1 mV would still have 1.7 us: the setup slack shows it.)
set_input_delay -clock clk -min 5.0 [get_ports BS]
set_input_delay -clock clk -max 100.0 [get_ports BS]

# START and RST_N: asynchronous host inputs, each into a two-flop synchroniser (RST_N onto
# the first two flops' asynchronous clear, released through them). They keep a bound, not a
# clock: 10 ns from the pin to the first stage, clock latency left out, so that the wire adds
# nothing to the synchroniser's resolution time; no hold check, as the edge may come at any
# time against CLK.
# The input delay gives each of them CLK as its clock (no endpoint is left unclocked); the
# bound replaces its setup check, and the hold check is dropped.
set_input_delay -clock clk 0.0 [get_ports {START RST_N MODE}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {START RST_N}]
set_false_path -hold -from [get_ports {START RST_N}]
# MODE: asynchronous too, but taken without a synchroniser, into mode_q only on the edge that
# accepts START; the host sets MODE before START and holds it until BUSY (architecture,
# Blocks: bq_ctrl), so it is steady for the synchroniser's two clocks before it is taken.
# The same 10 ns bound and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports MODE]
set_false_path -hold -from [get_ports MODE]

# LOOP_RST: launched on the falling CLK edge (P1 ends), to the modulator's reset switches and
# the comparator's preset; it must have settled before P2 rises, which bq_clkgen holds at least
# 5 ns after that edge (clk_nonoverlap row). Taken as settled within 5 ns of the falling edge:
# the output delay is counted from the next falling edge, one period on, so period - 5 ns.
# At least 0 after the edge: the analog macro holds nothing from the edge before.
set_output_delay -clock clk -clock_fall -max [expr {$period - 5.0}] [get_ports LOOP_RST]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports LOOP_RST]
# COUNT, DONE, BUSY: to the host, which synchronises DONE and BUSY and reads COUNT once DONE
# is high. COUNT must have settled before the first host clock edge after DONE: 20 ns after
# the rising CLK edge serves a host clocked at up to 50 MHz (counted from the next rising
# edge, period - 20 ns). At least 0 after the edge, as for LOOP_RST.
set_output_delay -clock clk -max [expr {$period - 20.0}] [get_ports {COUNT[*] DONE BUSY}]
set_output_delay -clock clk -min 0.0 [get_ports {COUNT[*] DONE BUSY}]
