cmp_dec: bq_cmp decisions, delay, preset and current at 500 kHz

vdut vdut 0 {vdd}
vlog vlog 0 {vdd}
xdut vdut 0 inp inn clk rst q qb bq_cmp
* the bit drives some logic in bq_sdm: 10 fF a side
cq q 0 10f
cqb qb 0 10f

* clock: 2 ns edges, high 1 us - 2 ns
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)
* preset: only around decision 13
vrst rst 0 pwl(0 0 26.2u 0 26.202u {vdd} 29.8u {vdd} 29.802u 0)

* input sources (ideal) and the 100 kohm / 200 fF source a side
bsp srcp 0 v = v(vcm) + 0.5*v(vdm)
bsn srcn 0 v = v(vcm) - 0.5*v(vdm)
rsp srcp inp 100k
rsn srcn inn 100k
cip inp 0 200f
cin inn 0 200f
* differential input: steps at k 2 us + 0.5 us, 2 ns edges
vdm vdm 0 pwl(0 0.1
+ 2.5u 0.1 2.502u -0.001
+ 4.5u -0.001 4.502u 0.001
+ 6.5u 0.001 6.502u -0.1
+ 8.5u -0.1 8.502u 0.001
+ 10.5u 0.001 10.502u -0.001
+ 12.5u -0.001 12.502u 0.4
+ 14.5u 0.4 14.502u -0.4
+ 16.5u -0.4 16.502u 0.001
+ 18.5u 0.001 18.502u -0.001
+ 20.5u -0.001 20.502u 0.001
+ 22.5u 0.001 22.502u -0.001
+ 24.5u -0.001 24.502u 0.1
+ 26.5u 0.1 26.502u 0
+ 28.5u 0 28.502u 0.1)
vcm vcm 0 pwl(0 0.8 16.5u 0.8 16.502u 0.7 20.5u 0.7 20.502u 0.9 24.5u 0.9 24.502u 0.8)

.tran 1n 30u
* a 1 mV decision starts regeneration from a few mV on the latch nodes: the default
* reltol (1e-3, about 1.8 mV on a 1.8 V node) lets time-step error decide it (results moved
* with the step size); at 1e-5 the decisions and delays no longer move with the step
.option reltol=1e-5
.save v(vdut) v(clk) v(q) v(qb) v(inp) v(inn) v(srcp) v(srcn) v(rst) i(vdut)

.control
run
meas tran vsup find v(vdut) at=1u
let vh = vsup / 2
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
set vhs = "$&vh"
* expected Q for decisions 0 .. 12 (1: INP > INN), and which are the 1 mV ones
compose want values 1 0 1 0 1 0 1 0 1 0 1 0 1
compose small values 0 1 1 0 1 1 0 0 1 1 1 1 0
let nright = 0
let worst = 0
let nsmall = 0
let ndelay = 0
let k = 0
while k < 13
  let tr = 1u + k * 2u
  let tc = tr + 0.5u
  let wk = want[$&k]
  let sk = small[$&k]
  let vq = -1
  let vqb = -1
  meas tran vq find v(q) at=$&tc
  meas tran vqb find v(qb) at=$&tc
  if wk = 1
    if vq > vhi
      if vqb < vlo
        let nright = nright + 1
      end
    end
  else
    if vq < vlo
      if vqb > vhi
        let nright = nright + 1
      end
    end
  end
  if sk = 1
    let nsmall = nsmall + 1
    let tq = -1
    let tqb = -1
    meas tran tq when v(q)=$vhs cross=1 td=$&tr
    meas tran tqb when v(qb)=$vhs cross=1 td=$&tr
    if tq > tr
      if tqb > tr
        let d = tq
        if tqb > tq
          let d = tqb
        end
        let d = d - tr
        if d < 0.9u
          let ndelay = ndelay + 1
          if d > worst
            let worst = d
          end
        end
      end
    end
  end
  let k = k + 1
end
let ok = 0
if nright = 13
  let ok = 1
end
echo "decide_ok = $&ok"
if ndelay = nsmall
  if nsmall = 8
  let delay_ns = worst * 1e9
  echo "delay_ns = $&delay_ns"
  end
end

* preset: decision 12 left Q = 1; RST high through decisions 13 (0 V) and 14 (+100 mV)
let vq12 = -1
let vq = -1
let vqb = -1
let vq14 = -1
let vqb14 = -1
meas tran vq12 find v(q) at=25.5u
meas tran vq14 find v(q) at=29.5u
meas tran vqb14 find v(qb) at=29.5u
meas tran vq find v(q) at=27.5u
meas tran vqb find v(qb) at=27.5u
let rok = 0
if vq12 > vhi
  if vq > -0.5
    if vq < vlo
      if vqb > vhi
        let rok = (vq14 gt -0.5) * (vq14 lt vlo) * (vqb14 gt vhi)
      end
    end
  end
end
echo "rst_ok = $&rok"

* mean supply current over decisions 0 .. 5
let iavg = 1
meas tran iavg avg i(vdut) from=0.5u to=12.5u
if iavg < 0
  let iavg_ua = -iavg * 1e6
  echo "iavg_ua = $&iavg_ua"
end

* kickback during decision 2 (+1 mV, CM 0.8 V): edge at 5 us, window 4.9 us .. 6.45 us
let kdm = (v(inp) - v(inn)) - (v(srcp) - v(srcn))
let kcm = 0.5 * (v(inp) + v(inn)) - 0.5 * (v(srcp) + v(srcn))
let kdmax = 1
let kdmin = -1
let kcmax = 1
let kcmin = -1
meas tran kdmax max kdm from=4.9u to=6.45u
meas tran kdmin min kdm from=4.9u to=6.45u
meas tran kcmax max kcm from=4.9u to=6.45u
meas tran kcmin min kcm from=4.9u to=6.45u
* a failed measure leaves its +-1 V start value: print only what was measured
let kmeas = (abs(kdmax) lt 0.5) * (abs(kdmin) lt 0.5) * (abs(kcmax) lt 0.5) * (abs(kcmin) lt 0.5)
if kmeas = 1
  let kick_dm_mv = 1e3 * abs(kdmax)
  if abs(kdmin) > abs(kdmax)
    let kick_dm_mv = 1e3 * abs(kdmin)
  end
  let kick_cm_mv = 1e3 * abs(kcmax)
  if abs(kcmin) > abs(kcmax)
    let kick_cm_mv = 1e3 * abs(kcmin)
  end
  echo "kick_dm_mv = $&kick_dm_mv"
  echo "kick_cm_mv = $&kick_cm_mv"
end
.endc
.end
