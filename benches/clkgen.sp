clkgen: bq_clkgen phases, gaps, chopper, enable and current at 500 kHz

vdut vdut 0 {vdd}
xdut vdut 0 clk en chop_en p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk bq_clkgen
c1 p1 0 100f
c2 p1b 0 100f
c3 p2 0 100f
c4 p2b 0 100f
c5 p1d 0 100f
c6 p1db 0 100f
c7 p2d 0 100f
c8 p2db 0 100f
c9 chop 0 100f
c10 chopb 0 100f
c11 cmpclk 0 10f

vclks clks 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)
rclk clks clk 50
cclk clk 0 2p
ven en 0 pwl(0 {vdd} 206.5u {vdd} 206.502u 0 210.5u 0 210.502u {vdd})
vchen chop_en 0 pwl(0 0 0.5u 0 0.502u {vdd} 201.5u {vdd} 201.502u 0 203.5u 0 203.502u {vdd})

* default tolerances, as the whole circuit runs
.tran 10n 222u 0 50n
.save v(vdut) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1d) v(p1db) v(p2d) v(p2db) v(chop) v(chopb) v(cmpclk) i(vdut)

.control
run
meas tran vsup find v(vdut) at=1u
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
let vh = 0.5 * vsup
set vlos = "$&vlo"
set vhis = "$&vhi"
set vhs = "$&vh"

let nmeas = 0
let nwant = 0
let gapmin = 1
let lag1 = 1
let lag2 = 1
let hsum = 0
let nchop = 0
let nclk = 0
* every clock with CHOP_EN high since the clock before and EN high
let k = 0
while k < 110
 let run = (k lt 100) + (k eq 102) + (k gt 104)
 if run > 0
  let tr = 1u + k * 2u
  let ts = tr - 0.5u
  let tf = tr + 1u
  let tsf = tr + 0.5u
  * rising CLK: P2 off, P1 on
  let a1 = -1
  let a2 = -1
  let a3 = -1
  let a4 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let b4 = -1
  meas tran a1 when v(p2)=$vlos fall=1 td=$&ts
  meas tran a2 when v(p2d)=$vlos fall=1 td=$&ts
  meas tran a3 when v(p2b)=$vhis rise=1 td=$&ts
  meas tran a4 when v(p2db)=$vhis rise=1 td=$&ts
  meas tran b1 when v(p1)=$vlos rise=1 td=$&ts
  meas tran b2 when v(p1d)=$vlos rise=1 td=$&ts
  meas tran b3 when v(p1b)=$vhis fall=1 td=$&ts
  meas tran b4 when v(p1db)=$vhis fall=1 td=$&ts
  let nwant = nwant + 8
  let nmeas = nmeas + (a1 gt ts) + (a2 gt ts) + (a3 gt ts) + (a4 gt ts)
  let nmeas = nmeas + (b1 gt ts) + (b2 gt ts) + (b3 gt ts) + (b4 gt ts)
  let off2 = a1
  if a2 > off2
    let off2 = a2
  end
  if a3 > off2
    let off2 = a3
  end
  if a4 > off2
    let off2 = a4
  end
  let on1 = b1
  if b2 < on1
    let on1 = b2
  end
  if b3 < on1
    let on1 = b3
  end
  if b4 < on1
    let on1 = b4
  end
  if on1 - off2 < gapmin
    let gapmin = on1 - off2
  end
  * CHOP: one crossing, in the gap
  let c1 = -1
  let c2 = 1
  let d1 = -1
  let d2 = 1
  meas tran c1 when v(chop)=$vhs cross=1 td=$&ts
  meas tran c2 when v(chop)=$vhs cross=2 td=$&ts
  meas tran d1 when v(chopb)=$vhs cross=1 td=$&ts
  meas tran d2 when v(chopb)=$vhs cross=2 td=$&ts
  let te = tr + 1.5u
  let ck = (c1 gt off2) * (c1 lt on1) * (c2 gt te) * (d1 gt off2) * (d1 lt on1) * (d2 gt te)
  * CHOPB at a logic level, mid P1 and mid P2
  let tm1 = tr + 0.5u
  let tm2 = tr + 1.5u
  let h1 = -1
  let h1b = -1
  let h2 = -1
  let h2b = -1
  meas tran h1 find v(chop) at=$&tm1
  meas tran h1b find v(chopb) at=$&tm1
  meas tran h2 find v(chop) at=$&tm2
  meas tran h2b find v(chopb) at=$&tm2
  let ck = ck * (((h1 gt vhi) * (h1b lt vlo)) + ((h1 lt vlo) * (h1b gt vhi)))
  let ck = ck * (((h2 gt vhi) * (h2b lt vlo)) + ((h2 lt vlo) * (h2b gt vhi)))
  let nchop = nchop + ck
  * falling CLK: P1 off, P2 on
  let a1 = -1
  let a2 = -1
  let a3 = -1
  let a4 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let b4 = -1
  meas tran a1 when v(p1)=$vlos fall=1 td=$&tsf
  meas tran a2 when v(p1d)=$vlos fall=1 td=$&tsf
  meas tran a3 when v(p1b)=$vhis rise=1 td=$&tsf
  meas tran a4 when v(p1db)=$vhis rise=1 td=$&tsf
  meas tran b1 when v(p2)=$vlos rise=1 td=$&tsf
  meas tran b2 when v(p2d)=$vlos rise=1 td=$&tsf
  meas tran b3 when v(p2b)=$vhis fall=1 td=$&tsf
  meas tran b4 when v(p2db)=$vhis fall=1 td=$&tsf
  let nwant = nwant + 8
  let nmeas = nmeas + (a1 gt tsf) + (a2 gt tsf) + (a3 gt tsf) + (a4 gt tsf)
  let nmeas = nmeas + (b1 gt tsf) + (b2 gt tsf) + (b3 gt tsf) + (b4 gt tsf)
  let off1 = a1
  if a2 > off1
    let off1 = a2
  end
  if a3 > off1
    let off1 = a3
  end
  if a4 > off1
    let off1 = a4
  end
  let on2 = b1
  if b2 < on2
    let on2 = b2
  end
  if b3 < on2
    let on2 = b3
  end
  if b4 < on2
    let on2 = b4
  end
  if on2 - off1 < gapmin
    let gapmin = on2 - off1
  end
  * lags and duty
  let e1 = -1
  let e2 = -1
  let e3 = -1
  let e4 = -1
  let e5 = -1
  meas tran e1 when v(p1)=$vhs fall=1 td=$&tsf
  meas tran e2 when v(p1d)=$vhs fall=1 td=$&tsf
  meas tran e3 when v(p2)=$vhs fall=1 td=$&ts
  meas tran e4 when v(p2d)=$vhs fall=1 td=$&ts
  meas tran e5 when v(p1)=$vhs rise=1 td=$&ts
  let nwant = nwant + 5
  let nmeas = nmeas + (e1 gt tsf) + (e2 gt tsf) + (e3 gt ts) + (e4 gt ts) + (e5 gt ts)
  if e2 - e1 < lag1
    let lag1 = e2 - e1
  end
  if e4 - e3 < lag2
    let lag2 = e4 - e3
  end
  let hsum = hsum + (e1 - e5)
  let nclk = nclk + 1
 end
 let k = k + 1
end
if nmeas = nwant
  let nonoverlap_ns = gapmin * 1e9
  let p1d_lag_ns = lag1 * 1e9
  let p2d_lag_ns = lag2 * 1e9
  let p1_duty = hsum / nclk / 2u
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "p1d_lag_ns = $&p1d_lag_ns"
  echo "p2d_lag_ns = $&p2d_lag_ns"
  echo "p1_duty = $&p1_duty"
end

* CHOP_EN low
let x1 = 1
let x2 = -1
let x3 = -1
meas tran x1 max v(chop) from=201.7u to=203.5u
meas tran x2 min v(chopb) from=201.7u to=203.5u
meas tran x3 find v(p1) at=203.3u
let hold = (x1 lt vlo) * (x2 gt vhi) * (x3 gt vhi)
echo "chop_toggles = $&nchop"
echo "chop_clocks = $&nclk"
let chop_ok = 0
if nchop = nclk
  if hold = 1
    let chop_ok = 1
  end
end
echo "chop_ok = $&chop_ok"

* EN low
let y1 = 1
let y2 = 1
let y3 = 1
let y4 = 1
let y5 = 1
let z1 = -1
let z2 = -1
let z3 = -1
let z4 = -1
meas tran y1 max v(p1) from=206.7u to=210.5u
meas tran y2 max v(p2) from=206.7u to=210.5u
meas tran y3 max v(p1d) from=206.7u to=210.5u
meas tran y4 max v(p2d) from=206.7u to=210.5u
meas tran y5 max v(cmpclk) from=206.7u to=210.5u
meas tran z1 min v(p1b) from=206.7u to=210.5u
meas tran z2 min v(p2b) from=206.7u to=210.5u
meas tran z3 min v(p1db) from=206.7u to=210.5u
meas tran z4 min v(p2db) from=206.7u to=210.5u
let r1 = -1
let r2 = -1
meas tran r1 find v(p1) at=211.5u
meas tran r2 find v(p2) at=212.5u
let en_ok = (y1 lt vlo) * (y2 lt vlo) * (y3 lt vlo) * (y4 lt vlo) * (y5 lt vlo)
let en_ok = en_ok * (z1 gt vhi) * (z2 gt vhi) * (z3 gt vhi) * (z4 gt vhi) * (r1 gt vhi) * (r2 gt vhi)
echo "en_ok = $&en_ok"

* current
let i1 = 1
let i2 = 1
meas tran i1 avg i(vdut) from=3u to=199u
meas tran i2 avg i(vdut) from=207u to=210u
if i1 < 0
  let iavg_ua = -i1 * 1e6
  echo "iavg_ua = $&iavg_ua"
end
* EN low: leakage only, either sign
if i2 lt 0.5
  let ioff_ua = -i2 * 1e6
  echo "ioff_ua = $&ioff_ua"
end
.endc
.end
