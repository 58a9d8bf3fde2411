chain_supply: gain of the PTAT-DAC-S2D chain against the supply (second review, case 1)
vdd vdd 0 1.8
vt5 t5 0 {vdd}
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
.control
* each op makes a plot of its own: carry the results across them as control variables
alter vdd dc = 1.62
alter vt5 dc = 1.62
op
let x = v(vinp) - v(vinn)
set vlo = "$&x"
alter vdd dc = 1.8
alter vt5 dc = 1.8
op
let x = v(vinp) - v(vinn)
set vnom = "$&x"
alter vdd dc = 1.98
alter vt5 dc = 1.98
op
let x = v(vinp) - v(vinn)
set vhi = "$&x"
let vin_lo = $vlo
let vin_nom = $vnom
let vin_hi = $vhi
if (vin_lo > 0.1) & (vin_nom > 0.1) & (vin_hi > 0.1)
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
  echo "chain_supply: an operating point left Vin under 0.1 V (core off?): no figure"
end
.endc
.end
