conv256: whole bq_afe, one 256-clock conversion after the PTAT has settled
* rows count256_error, count256_tt, chop_missing; figures by benches/conv_post.py
.include cells/bq_sdm.spice
.include cells/bq_afe.spice
.param trim=32
.include benches/afe_board.inc
* loop reset released mid-P1, 30 clocks in
.param t_rel=61.0u
vrst loop_rst 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+5n} 0)

* Gear: trapezoidal ringing resolves latch decisions wrongly (design-failure notes, whole-circuit round)
.option method=gear
* KLU: sparse solver, same equations (balance_error 0.7315 against 0.7320 at tt, 27 C)
.option klu

.control
save v(bs) v(loop_rst) v(xafe.p1) v(xafe.p2) v(xafe.vinp) v(xafe.vinn) v(vrefp) v(vrefn)
+ v(xafe.vcm) v(xafe.xsdm.x1p) v(xafe.xsdm.x1n) v(xafe.xsdm.x2p) v(xafe.xsdm.x2n) v(xafe.chop)
tran 10n 582u 0 50n
linearize
set wr_singlescale
wrdata conv256.txt v(bs) v(loop_rst) v(xafe.p1) v(xafe.p2) v(xafe.vinp) v(xafe.vinn)
+ v(vrefp) v(vrefn) v(xafe.vcm) v(xafe.xsdm.x1p) v(xafe.xsdm.x1n) v(xafe.xsdm.x2p)
+ v(xafe.xsdm.x2n) v(xafe.chop)
.endc
.end
