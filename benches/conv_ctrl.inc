* conv_ctrl: the whole-circuit conversion through bq_ctrl, shared by conv256, conv_ramp and
* conv4096: compiles bq_ctrl for d_cosim, runs the transient to {t_stop} and writes the
* waveforms that benches/conv_post.py reads (conv.txt) and bq_ctrl's DONE, BUSY and COUNT
* as one number (conv_ctrl.txt).
* Needs from the deck: .param t_stop, the board (afe_board.inc) and ctrl_board.inc.

* Gear: trapezoidal ringing resolves latch decisions wrongly (design-failure notes, whole-circuit round)
.option method=gear
* KLU: sparse solver, same equations (balance_error 0.7315 against 0.7320 at tt, 27 C)
.option klu

.tran 10n {t_stop} 0 50n

.control
shell iverilog -g2012 -o bq_ctrl.vvp $ROOT/rtl/bq_ctrl.sv $ROOT/benches/ctrl_cosim.sv
save v(bs) v(loop_rst) v(xafe.p1) v(xafe.p2) v(xafe.vinp) v(xafe.vinn) v(vrefp) v(vrefn)
+ v(xafe.vcm) v(xafe.xsdm.x1p) v(xafe.xsdm.x1n) v(xafe.xsdm.x2p) v(xafe.xsdm.x2n) v(xafe.chop)
+ v(vdd) v(done) v(busy) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2)
+ v(c1) v(c0)
* With any XSPICE instance (d_cosim and its bridges) ngspice sets trtol to 1 for the whole
* circuit and ignores .option trtol; the control variable xtrtol sets it instead. At 3 the
* 22 decisions of a 120 us slice at tt are those of trtol 1 and the integrators agree within
* 0.06 mV, at 0.66 times the time; at 7 (ngspice's default without XSPICE) one decision went
* against x2 = -1.8 mV. Design-failure notes, d_cosim.
set xtrtol=3
run
linearize
set wr_singlescale
wrdata conv.txt v(bs) v(loop_rst) v(xafe.p1) v(xafe.p2) v(xafe.vinp) v(xafe.vinn)
+ v(vrefp) v(vrefn) v(xafe.vcm) v(xafe.xsdm.x1p) v(xafe.xsdm.x1n) v(xafe.xsdm.x2p)
+ v(xafe.xsdm.x2n) v(xafe.chop)
* COUNT as one number (bits at logic levels from the bridges), with DONE and BUSY
let vh = vecmax(v(vdd)) / 2
let count = (v(c12) gt vh) * 4096 + (v(c11) gt vh) * 2048 + (v(c10) gt vh) * 1024 + (v(c9) gt vh) * 512
+ + (v(c8) gt vh) * 256 + (v(c7) gt vh) * 128 + (v(c6) gt vh) * 64 + (v(c5) gt vh) * 32
+ + (v(c4) gt vh) * 16 + (v(c3) gt vh) * 8 + (v(c2) gt vh) * 4 + (v(c1) gt vh) * 2 + (v(c0) gt vh)
wrdata conv_ctrl.txt v(done) v(busy) count
.endc
