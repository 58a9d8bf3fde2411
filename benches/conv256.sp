conv256: whole bq_afe, one 256-clock conversion after the PTAT has settled
* rows count256_error, count256_tt, chop_missing; figures by benches/conv_post.py
.include cells/bq_sdm.spice
.include cells/bq_afe.spice
.param trim=32
.param vref={0.85*10/14}
* loop reset released mid-P1, 30 clocks in
.param t_rel=61.0u

vdd vdd 0 {vdd}
* bench reference: 1 kohm, 5 pF a pin
vrp vrp_src 0 {0.8+vref/2}
vrn vrn_src 0 {0.8-vref/2}
rrp vrp_src vrefp 1k
rrn vrn_src vrefn 1k
crp vrefp 0 5p
crn vrefn 0 5p
* clock: 500 kHz, 50 ohm, 2 ns edges, 2 pF
vck ck_src 0 pulse(0 {vdd} 0.5u 2n 2n 998n 2u)
rck ck_src clk 50
cck clk 0 2p
* trim code, 1.8 V logic
vt5 t5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
ven en 0 {vdd}
vchen chop_en 0 {vdd}
vrst loop_rst 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+5n} 0)

xafe vdd 0 clk vrefp vrefn en chop_en t5 t4 t3 t2 t1 t0 loop_rst bs bq_afe
* operating point seeded on the running state
.nodeset v(xafe.xptat.g)={vdd-1.4} v(xafe.xptat.x2)={vdd-1.3} v(xafe.xptat.d)={vdd-1.3}
+ v(xafe.xptat.a)=0.68 v(xafe.xptat.b)=0.68 v(xafe.xsdm.xota1.cmc)=0.6 v(xafe.xsdm.xota2.cmc)=0.6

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
