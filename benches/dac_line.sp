dac_line: bq_dac's low-bit line buffer, the loop's damping from a small step into GD
* The loop GD -> MBF -> GS (the line) -> MTD -> MTDC -> GD holds the line; GD, with CBZ, is its
* dominant pole. A 5 nA step into GD (2.5 % of the fold's 200 nA) moves the line by about
* 5 nA / gm(MTD) = 1 mV through the closed loop, a low-pass of the loop's two poles: its
* overshoot gives the damping, and pm_deg the phase margin of a two-pole loop with that
* overshoot. IIN 1 uA, code 32, bq_dac on bq_s2d as in dac_gain.
.param code = 32
xdut vdd 0 iin iout t5 t4 t3 t2 t1 t0 bq_dac
vsup vdd 0 {vdd}
iin vdd iin dc 1u
vout sin iout 0
xs2d vdd 0 sin vinp vinn vcms bq_s2d
* IBAUX into VCMS
ibx vdd vcms dc 0.5u
vt5 t5 0 {vdd * (floor(code/32) - 2*floor(code/64))}
vt4 t4 0 {vdd * (floor(code/16) - 2*floor(code/32))}
vt3 t3 0 {vdd * (floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd * (code - 2*floor(code/2))}
* the step into GD at 20 us, 10 ns edge
istep 0 xdut.gd pwl(0 0 20u 0 20.01u 5n)

.control
save v(xdut.gs)
tran 20n 420u 0 100n
meas tran gs0 avg v(xdut.gs) from=10u to=20u
meas tran gsend avg v(xdut.gs) from=380u to=420u
meas tran gspk max v(xdut.gs) from=20u to=420u
meas tran gslo min v(xdut.gs) from=20u to=420u
let step_mv = (gsend - gs0) * 1e3
let os = (gspk - gsend) / (gsend - gs0)
let under_mv = (gs0 - gslo) * 1e3
echo "step_mv = $&step_mv"
echo "under_mv = $&under_mv"
if step_mv < 0.1
  echo "dac_line: the line did not follow the step ($&step_mv mV); no figure"
else
  let os_pct = os * 100
  echo "overshoot_pct = $&os_pct"
  * a two-pole loop: damping from the overshoot, then its phase margin
  * no overshoot reads as critical damping (zeta 1, 76 deg): the margin is at least that
  if os < 1e-4
    let zeta = 1
  else
    let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
  end
  let pm = atan(2*zeta / sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2)) * 180 / pi
  echo "pm_deg = $&pm"
end
.endc
.end
