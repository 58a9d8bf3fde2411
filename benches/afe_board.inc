* afe_board: the board around bq_afe in the whole-circuit decks (architecture, bench reference)
* reference: Vref for mu unchanged at RL (RL/R1 ln 64 = 10/6 ln 8; 0.85 V at 14/6 ln 8)
.param vref={0.85*10/14}
* the supply as a flat PWL, so that a deck can ramp it (conv_ramp)
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
* reference pins: 1 kohm, 5 pF each
vrp vrp_src 0 {0.8+vref/2}
vrn vrn_src 0 {0.8-vref/2}
rrp vrp_src vrefp 1k
rrn vrn_src vrefn 1k
crp vrefp 0 5p
crn vrefn 0 5p
.include benches/board_clock.inc
* trim code from .param trim, 1.8 V logic
vt5 t5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
ven en 0 {vdd}
vchen chop_en 0 {vdd}
xafe vdd 0 clk vrefp vrefn en chop_en t5 t4 t3 t2 t1 t0 loop_rst bs bq_afe
* operating point seeded on the running state
.nodeset v(xafe.xptat.g)={vdd-1.4} v(xafe.xptat.x2)={vdd-1.3} v(xafe.xptat.d)={vdd-1.3}
+ v(xafe.xptat.a)=0.68 v(xafe.xptat.b)=0.68 v(xafe.xptat.e2)=0.57 v(xafe.xptat.t)=0.15
+ v(xafe.xptat.xs)=0 v(xafe.xptat.xsb)={vdd} v(xafe.xptat.vbn)=0.6 v(xafe.xptat.vb6)=0.6
+ v(xafe.xsdm.xota1.cmc)=0.6 v(xafe.xsdm.xota2.cmc)=0.6
