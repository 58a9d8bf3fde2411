conv256: whole bq_afe, one 256-clock conversion after the PTAT has settled
* Specification row 3 (count256_error) and the project's count256_tt.
* The bench reference as the architecture gives it: VREFP/VREFN from ideal sources through
* 1 kohm each with 5 pF at each pin; CLK from a 50 ohm source, 2 ns edges, 2 pF at the pin.
* The supply is up from t = 0. The operating point is seeded on the running state of the
* PTAT core and of the OTAs' CMFB nodes (.nodeset, as ptat_start's forced start), so that
* the conversion need not wait for a start-up (row 4's subject, not this row's); LOOP_RST is
* held until t_rel = 61 us (30 clocks, enough for a start-up from the zero state too, should
* the seeded point not hold), in the middle of a P1 (never in P2: the bit latch of bq_sdm clears on the next P2), after which
* benches/conv256_post.py counts BS over the 256 decisions that follow the first
* integration, checks each at a logic level at the instant it steers the reference, takes
* vin at each input sample's freezing instant (P1 falling), vref at the reference caps'
* (P2 falling with b = 1), and prints count, vin, vref and count_error; with a bit off a
* logic level, an unsettled PTAT, or too few decisions it prints no count_error.
.include cells/bq_sdm.spice
.include cells/bq_afe.spice
.param trim=32
.param t_rel=61.0u

vdd vdd 0 {vdd}
* reference: 0.85 V differential about 0.8 V
vrp vrp_src 0 1.225
vrn vrn_src 0 0.375
rrp vrp_src vrefp 1k
rrn vrn_src vrefn 1k
crp vrefp 0 5p
crn vrefn 0 5p
* clock: 500 kHz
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
.nodeset v(xafe.xptat.g)={vdd-1.4} v(xafe.xptat.x2)={vdd-1.3} v(xafe.xptat.d)={vdd-1.3}
+ v(xafe.xptat.a)=0.68 v(xafe.xptat.b)=0.68 v(xafe.xsdm.xota1.cmc)=0.6 v(xafe.xsdm.xota2.cmc)=0.6

.control
save v(bs) v(loop_rst) v(xafe.p1) v(xafe.p2) v(xafe.vinp) v(xafe.vinn) v(vrefp) v(vrefn)
+ v(xafe.vcm) v(xafe.xsdm.x1p) v(xafe.xsdm.x1n) v(xafe.xsdm.x2p) v(xafe.xsdm.x2n) i(vdd)
tran 10n 582u 0 50n
linearize
set wr_singlescale
wrdata conv256.txt v(bs) v(loop_rst) v(xafe.p1) v(xafe.p2) v(xafe.vinp) v(xafe.vinn)
+ v(vrefp) v(vrefn) v(xafe.vcm) v(xafe.xsdm.x1p) v(xafe.xsdm.x1n) v(xafe.xsdm.x2p) v(xafe.xsdm.x2n)
.endc
.end
