power_ctrl: bq_ctrl's supply power while it counts (second deck of the power bench, benches/power.py)
* bq_ctrl's routed netlist (cells/bq_ctrl_gl.spice, sky130_fd_sc_hd cells on transistors) alone
* on the 1.8 V supply, clocked by the board's clock, fed the bit stream BS of the first deck
* (bs_pwl.inc, written by power.py into the run folder). Its LOOP_RST drives the load of
* bq_afe's LOOP_RST pin in the first deck only: it does not switch in the window.
.include benches/board_clock.inc
vdd vdd 0 {vdd}
xctl vdd 0 clk rst_n start mode bs
+ cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 done busy loop_rst bq_ctrl
* the host: ideal sources, 2 ns edges. RST_N low until 0.2 us (released through two flops, at
* the rising CLK edge of 2.5 us); START from 0.3 us, held past BUSY (design review R21) until
* 12 us; MODE 0 (256 clocks). COUNT and DONE are left open: neither switches while it counts.
vrstn rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
vstart start 0 pwl(0 0 0.3u 0 0.302u {vdd} 12u {vdd} 12.002u 0)
vmode mode 0 0
.include bs_pwl.inc
* Rising CLK edges at 0.5 + 2k us: START synchronised at 4.5 and 6.5 us and accepted at 8.5 us,
* 32 clocks of settling wait, LOOP_RST released on the falling edge of 73.5 us (as the routed
* netlist does in Icarus). The window is the 8 clocks from 1 us after the release.

.option method=gear
.option klu
* Time points in the 4 ns after each CLK edge, every 0.1 ns from 0.6 ns on: the kit's cells have
* nodes of a few fC, under the default charge tolerance, so without them a step crosses a
* clock edge, the clock-to-Q delay and the next stage at once and a flop takes the data of
* after the edge (bq_ctrl alone at the default tolerance: at the START edge of 4.5 us its
* state register left IDLE and entered no state). Nine pulse
* sources on nodes of their own, 4 corners each, every 1 us (both CLK edges); their corners are
* the simulator's breakpoints. Design-failure notes, power round.
vbp0 bp0 0 pulse(0 1 {0.5u+0.6n} 0.1n 0.1n 0.1n 1u)
vbp1 bp1 0 pulse(0 1 {0.5u+1.0n} 0.1n 0.1n 0.1n 1u)
vbp2 bp2 0 pulse(0 1 {0.5u+1.4n} 0.1n 0.1n 0.1n 1u)
vbp3 bp3 0 pulse(0 1 {0.5u+1.8n} 0.1n 0.1n 0.1n 1u)
vbp4 bp4 0 pulse(0 1 {0.5u+2.2n} 0.1n 0.1n 0.1n 1u)
vbp5 bp5 0 pulse(0 1 {0.5u+2.6n} 0.1n 0.1n 0.1n 1u)
vbp6 bp6 0 pulse(0 1 {0.5u+3.0n} 0.1n 0.1n 0.1n 1u)
vbp7 bp7 0 pulse(0 1 {0.5u+3.4n} 0.1n 0.1n 0.1n 1u)
vbp8 bp8 0 pulse(0 1 {0.5u+3.8n} 0.1n 0.1n 0.1n 1u)
rbp0 bp0 0 1k
rbp1 bp1 0 1k
rbp2 bp2 0 1k
rbp3 bp3 0 1k
rbp4 bp4 0 1k
rbp5 bp5 0 1k
rbp6 bp6 0 1k
rbp7 bp7 0 1k
rbp8 bp8 0 1k

.control
save i(vdd) v(vdd) v(loop_rst) v(busy) v(done)
tran 10n 92.5u 0 50n
meas tran t_accept when v(busy)=0.9 rise=1
meas tran t_release when v(loop_rst)=0.9 fall=1
let t1 = t_release + 1u
let t2 = t1 + 16u
meas tran idd avg i(vdd) from=$&t1 to=$&t2
meas tran lrst_max max v(loop_rst) from=$&t1 to=$&t2
meas tran busy_min min v(busy) from=$&t1 to=$&t2
meas tran done_max max v(done) from=$&t1 to=$&t2
let vs = v(vdd)[0]
let accept_us = t_accept * 1e6
let release_us = t_release * 1e6
echo "accept_us = $&accept_us"
echo "release_us = $&release_us"
if lrst_max > vs/2 | busy_min < vs/2 | done_max > vs/2
  echo "power: bq_ctrl is not counting over the window (LOOP_RST up to $&lrst_max V, BUSY down to $&busy_min V, DONE up to $&done_max V); no figure"
else
  let ctrl = -idd * vs * 1e6
  echo "ctrl_uw = $&ctrl"
end
.endc
.end
