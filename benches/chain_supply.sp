chain_supply: gain of the PTAT-DAC-S2D chain against the supply (second review, case 1)
vdd vdd 0 1.8
* code 32: bit 5 at the supply, as 1.8 V logic
vt5 t5 vdd 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xptat vdd 0 iptat ib1 ib2 vcms bq_ptat
* the bias outputs end in diodes as in the consumers
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac vdd 0 iptat idac t5 t4 t3 t2 t1 t0 bq_dac
xs2d vdd 0 idac vinp vinn vcms bq_s2d
* op seeds: the core on, its start-up released
.nodeset v(xptat.g)={vdd-1.2} v(xptat.x2)={vdd-1.3} v(xptat.d)={vdd-1.3} v(xptat.a)=0.68 v(xptat.b)=0.68
+ v(xptat.e2)=0.57 v(xptat.t)=0.15 v(xptat.xs)=0 v(xptat.xsb)={vdd} v(xptat.vbn)=0.6 v(xptat.vb6)=0.6
.control
* one DC sweep: each supply starts from the last one's solution, so all three lie on one branch
dc vdd 1.62 1.98 0.18
let vin = v(vinp) - v(vinn)
let xs = v(xptat.xs)
let vin_lo = vin[0]
let vin_nom = vin[1]
let vin_hi = vin[2]
let xsmax = vecmax(xs)
if (vin_lo > 0.1) & (vin_nom > 0.1) & (vin_hi > 0.1) & (xsmax < 0.2)
  let d1 = abs(vin_lo / vin_nom - 1) * 100
  let d2 = abs(vin_hi / vin_nom - 1) * 100
  let worst = d1
  if d2 > d1
    let worst = d2
  end
  echo "vin_162 = $&vin_lo"
  echo "vin_180 = $&vin_nom"
  echo "vin_198 = $&vin_hi"
  echo "vin_supply_pct = $&worst"
else
  echo "chain_supply: Vin under 0.1 V or the start-up on (core off?): no figure"
end
.endc
.end
