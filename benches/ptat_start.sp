ptat_start: bq_ptat start-up and settling after a 10 us supply ramp, loaded by its next stages

xdut vdd 0 o1 o2 o3 o4 bq_ptat
* IPTAT_DAC through the ammeter into bq_dac (code 32) and bq_s2d, IBIAS_AUX into bq_s2d's
* VCMS, as bq_afe connects them
vm1 o1 l1 0
xdac vdd 0 l1 idac vdd 0 0 0 0 0 bq_dac
xs2d vdd 0 idac vinp vinn o4 bq_s2d
* the modulator's switched input capacitors as their mean resistance, 2 / (fs Cs1) between
* VINP and VINN (the bottom plates are shorted in P2): 500 kHz, Cs1 = 200 fF
.param fs = 500k cs1 = 200f
rsc vinp vinn {2 / (fs * cs1)}
* the OTAs' bias inputs: each OTA's IBIAS diode (bq_ota1 W 4 L 2 nf 4, bq_ota2 W 2 L 2 nf 4)
xl2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xl3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32

* Gear integration: the trapezoidal rule rings in the branch current of the ammeter
.option method=gear

* transient: ramp from 0; the op below uses the DC value
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* seeds for the forced-start op only
.nodeset v(xdut.g)={vdd-1.4} v(xdut.x2)={vdd-1.3} v(xdut.d)={vdd-1.3} v(xdut.a)=0.68 v(xdut.b)=0.68
+ v(xdut.e2)=0.57 v(xdut.t)=0.15 v(xdut.xs)=0 v(xdut.xsb)={vdd} v(xdut.vbn)=0.6 v(xdut.vb6)=0.6
* zero start: with uic ngspice starts the transient from the nodesets, unless .ic says 0 V;
* the nodes of bq_dac and bq_s2d have no nodesets and start at 0 V
.ic v(xdut.g)=0 v(xdut.x2)=0 v(xdut.d)=0 v(xdut.a)=0 v(xdut.b)=0
+ v(xdut.e2)=0 v(xdut.t)=0 v(xdut.xs)=0 v(xdut.xsb)=0 v(xdut.vbn)=0 v(xdut.vb6)=0

.control
save i(vm1) @m.xdut.xmsg.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmsg.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmsx.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmsx.msky130_fd_pr__nfet_01v8[ibs]
tran 0.1u 300u 0 0.1u uic
let iout = i(vm1)
let n = length(iout)
let ifin = iout[n-1]
* start-up current into G: channel currents of the two start-up switches at G (MSG, MSX) plus
* the junctions of their sources, which are at G
let isu_end = abs(@m.xdut.xmsg.msky130_fd_pr__nfet_01v8[id][n-1]) + abs(@m.xdut.xmsg.msky130_fd_pr__nfet_01v8[ibs][n-1])
let isu_end = isu_end + abs(@m.xdut.xmsx.msky130_fd_pr__nfet_01v8[id][n-1]) + abs(@m.xdut.xmsx.msky130_fd_pr__nfet_01v8[ibs][n-1])
* last sample outside the 0.1 % band, searched from the end (bounded by the sample count)
let k = n - 1
let tlast = -1
let tv = time
while k > 0
  if abs(iout[k] - ifin) > 1e-3 * abs(ifin)
    let tlast = tv[k]
    break
  end
  let k = k - 1
end
* keep the transient's results across the op (vectors stay with their plot)
let ifin_ua = ifin * 1e6
let leak_na = isu_end * 1e9
let tlast_us = tlast * 1e6
set s_ifin = "$&ifin_ua"
set s_leak = "$&leak_na"
set s_tlast = "$&tlast_us"
* forced-start operating point at the same supply
op
let iptat_ua = i(vm1) * 1e6
let ifin_ua = $s_ifin
let startup_leak_na = $s_leak
let tlast_us = $s_tlast
echo "iptat_ua = $&iptat_ua"
echo "iptat_300us_ua = $&ifin_ua"
echo "startup_leak_na = $&startup_leak_na"
let dev = abs(ifin_ua - iptat_ua) / abs(iptat_ua)
if dev <= 0.05
  if startup_leak_na < 1
    if tlast_us > 0
      let settle_us = tlast_us
      echo "settle_us = $&settle_us"
    end
  end
end
.endc
.end
