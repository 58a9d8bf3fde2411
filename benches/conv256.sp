conv256: whole bq_afe with bq_ctrl (d_cosim), one 256-clock conversion after the PTAT has settled
* rows count256_error, count256_tt, chop_missing; figures by benches/conv_post.py, which takes
* the count from bq_ctrl's COUNT at DONE and checks it against the bits at the comparator
.include cells/bq_sdm.spice
.include cells/bq_afe.spice
.param trim=32
.include benches/afe_board.inc
* host: RST_N released at 1 us, START from 1.5 us, held past BUSY (rises at 10.5 us) to 12 us;
* LOOP_RST is released after the 32-clock settling wait, at 75.5 us, and DONE rises at 588.5 us
.param t_rstn=1u t_start=1.5u t_start_end=12u mode=0
.include benches/ctrl_board.inc

* Gear: trapezoidal ringing resolves latch decisions wrongly (design-failure notes, whole-circuit round)
.option method=gear
* KLU: sparse solver, same equations (balance_error 0.7315 against 0.7320 at tt, 27 C)
.option klu

.control
shell iverilog -g2012 -o bq_ctrl.vvp $ROOT/rtl/bq_ctrl.sv $ROOT/benches/ctrl_cosim.sv
save v(bs) v(loop_rst) v(xafe.p1) v(xafe.p2) v(xafe.vinp) v(xafe.vinn) v(vrefp) v(vrefn)
+ v(xafe.vcm) v(xafe.xsdm.x1p) v(xafe.xsdm.x1n) v(xafe.xsdm.x2p) v(xafe.xsdm.x2n) v(xafe.chop)
+ v(vdd) v(done) v(busy) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 10n 590u 0 50n
linearize
set wr_singlescale
wrdata conv256.txt v(bs) v(loop_rst) v(xafe.p1) v(xafe.p2) v(xafe.vinp) v(xafe.vinn)
+ v(vrefp) v(vrefn) v(xafe.vcm) v(xafe.xsdm.x1p) v(xafe.xsdm.x1n) v(xafe.xsdm.x2p)
+ v(xafe.xsdm.x2n) v(xafe.chop)
* COUNT as one number (bits at logic levels from the bridges), with DONE and BUSY
let vh = v(vdd)[0] / 2
let count = (v(c12) gt vh) * 4096 + (v(c11) gt vh) * 2048 + (v(c10) gt vh) * 1024 + (v(c9) gt vh) * 512
+ + (v(c8) gt vh) * 256 + (v(c7) gt vh) * 128 + (v(c6) gt vh) * 64 + (v(c5) gt vh) * 32
+ + (v(c4) gt vh) * 16 + (v(c3) gt vh) * 8 + (v(c2) gt vh) * 4 + (v(c1) gt vh) * 2 + (v(c0) gt vh)
wrdata conv256_ctrl.txt v(done) v(busy) count
.endc
.end
