power: supply power of the whole bq_afe from a transient
* row 7; the counter (bq_ctrl) is not on transistors yet: analog_uw, no total_uw
.include cells/bq_sdm.spice
.include cells/bq_afe.spice
.param vref={0.85*10/14}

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
* code 32
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
ven en 0 {vdd}
vchen chop_en 0 {vdd}
vrst loop_rst 0 pwl(0 {vdd} 61.0u {vdd} 61.005u 0)

xafe vdd 0 clk vrefp vrefn en chop_en t5 t4 t3 t2 t1 t0 loop_rst bs bq_afe
* operating point seeded on the running state
.nodeset v(xafe.xptat.g)={vdd-1.4} v(xafe.xptat.x2)={vdd-1.3} v(xafe.xptat.d)={vdd-1.3}
+ v(xafe.xptat.a)=0.68 v(xafe.xptat.b)=0.68 v(xafe.xsdm.xota1.cmc)=0.6 v(xafe.xsdm.xota2.cmc)=0.6

.control
save i(vdd) i(vrp) i(vrn) i(vck) v(vdd) v(vrp_src) v(xafe.vinp) v(xafe.vinn)
tran 10n 104.5u 0 50n
* 16 clocks, 72.5 .. 104.5 us, the loop running
meas tran idd avg i(vdd) from=72.5u to=104.5u
meas tran iref avg i(vrp) from=72.5u to=104.5u
let vin = v(xafe.vinp) - v(xafe.vinn)
meas tran vin1 avg vin from=70.5u to=72.5u
meas tran vin2 avg vin from=102.5u to=104.5u
if abs(vin2 - vin1) > 1e-3*abs(vin1)
  echo "power: the input still moves ($&vin1 V, $&vin2 V): the PTAT has not settled; no figure"
else
  let vs = v(vdd)[0]
  let analog = -idd * vs * 1e6
  let refuw = abs(iref) * v(vrp_src)[0] * 1e6
  echo "analog_uw = $&analog"
  echo "ref_uw = $&refuw"
end
.endc
.end
