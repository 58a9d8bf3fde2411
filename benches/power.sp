power: supply power of the whole bq_afe from a transient
* row 7; the counter (bq_ctrl) is not on transistors yet: analog_uw, no total_uw
.include cells/bq_sdm.spice
.include cells/bq_afe.spice
.include benches/afe_board.inc
.param trim=32
* loop reset released mid-P1, 30 clocks in
vrst loop_rst 0 pwl(0 {vdd} 61.0u {vdd} 61.005u 0)

* Gear: trapezoidal ringing resolves latch decisions wrongly (design-failure notes, whole-circuit round)
.option method=gear
* KLU: sparse solver, same equations (balance_error 0.7315 against 0.7320 at tt, 27 C)
.option klu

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
