cmp_clk: bq_cmp clocked by bq_clkgen, its input stepping across zero at the reset edge
.param vcmr=0.45

vdd vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 0.5u 2n 2n 998n 2u)
rck ck_src clk 50
cck clk 0 2p
ven en 0 {vdd}
vchen chop_en 0 {vdd}
xclk vdd 0 clk en chop_en p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk bq_clkgen
* phase loads: 100 fF each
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
* latch preset to 0 until 0.3 us
vrst rst 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0)
xdut vdd 0 inp inn cmpclk rst q qb bq_cmp
cq q 0 10f
cqb qb 0 10f
* input
vdm vdm 0 pwl(0.0000u 2m 1.4970u 2m 1.4980u -300m 2.0000u -300m 2.0020u -2m 3.5000u -2m 
+ 3.5010u 300m 4.0000u 300m 4.0020u 20m 5.5030u 20m 5.5040u -300m 6.0000u -300m 
+ 6.0020u -20m 7.5080u -20m 7.5090u 300m 8.0000u 300m 8.0020u 2m 9.4970u 2m 
+ 9.4980u -300m 10.0000u -300m 10.0020u 2m 11.5000u 2m 11.5010u -300m 12.0000u -300m 
+ 12.0020u -2m 13.5030u -2m 13.5040u 300m 14.0000u 300m 14.0020u -2m 15.5080u -2m 
+ 15.5090u 300m 16.0000u 300m 16.0020u 1m 17.5000u 1m 17.5010u -300m 18.0000u -300m 
+ 18.0020u -1m 19.5000u -1m 19.5010u 300m)
bsp srcp 0 v = {vcmr*vdd} + 0.5*v(vdm)
bsn srcn 0 v = {vcmr*vdd} - 0.5*v(vdm)
rsp srcp inp 10k
rsn srcn inn 10k
cip inp 0 200f
cin inn 0 200f

.option reltol=1e-4
.tran 1n 2.0500e-05 0 10n
.save v(q) v(qb) v(cmpclk) v(vdm) v(vdd)

.control
run

meas tran vs find v(vdd) at=1u
let hi = 0.9 * vs
let lo = 0.1 * vs
let hs = 0.5 * vs
set hss = "$&hs"
let nok = 0
let dok = 0
let nmeas = 0
let k = 0
while k < 9
  let ts = 0.3u + k * 2u
  let tr = -1
  let tn = -1
  meas tran tr when v(cmpclk)=$hss rise=1 td=$&ts
  let ts2 = tr + 1u
  meas tran tn when v(cmpclk)=$hss rise=1 td=$&ts2
  let ta = tr + 50n
  let tb = tn - 5n
  let qmax = -1
  let qmin = -1
  meas tran qmax max v(q) from=$&ta to=$&tb
  meas tran qmin min v(q) from=$&ta to=$&tb
  let vkk = -1
  meas tran vkk find v(vdm) at=$&tr
  let nmeas = nmeas + (tr gt 0) * (tn gt tr) * (qmax gt -1) * (qmin gt -1)
  let want1 = vkk gt 0
  let got1 = (qmin gt hi)
  let got0 = (qmax lt lo)
  let dok = dok + (want1 * got1) + ((1 - want1) * got0)
  let k = k + 1
end
if nmeas = 9
  let hold_ok = 0
  if dok = 9
    let hold_ok = 1
  end
  echo "hold_ok = $&hold_ok"
  echo "hold_right = $&dok"
end
.endc
.end
