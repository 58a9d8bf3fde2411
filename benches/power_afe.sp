power_afe: bq_afe's supply power while it converts (first deck of the power bench, benches/power.py)
* bq_afe on the board at trim code 32. LOOP_RST comes from the host side and falls at 73.5 us,
* where bq_ctrl releases it in Icarus and in the second deck (power.py checks that the two
* agree). BS carries the load of bq_ctrl's input cell (clkdlybuf4s15_1, pin A 2.2 fF in the
* kit's tt Liberty). The bit stream is written to bs.txt for the second deck.
.include cells/bq_sdm.spice
.include cells/bq_afe.spice
.include benches/afe_board.inc
.param trim=32
vlrst loop_rst 0 pwl(0 {vdd} 73.5u {vdd} 73.502u 0)
cbs bs 0 2.2f

* Gear: trapezoidal ringing resolves latch decisions wrongly (design-failure notes, whole-circuit round)
.option method=gear
* KLU: sparse solver, same equations (balance_error 0.7315 against 0.7320 at tt, 27 C)
.option klu

.control
save i(vdd) i(vrp) v(vdd) v(vrp_src) v(xafe.vinp) v(xafe.vinn) v(loop_rst) v(bs)
tran 10n 92.5u 0 50n
meas tran t_release when v(loop_rst)=0.9 fall=1
* the window: 8 clocks from 1 us after the release, the loop running
let t1 = t_release + 1u
let t2 = t1 + 16u
let t0 = t1 - 2u
let t3 = t2 - 2u
meas tran idd avg i(vdd) from=$&t1 to=$&t2
meas tran iref avg i(vrp) from=$&t1 to=$&t2
let vin = v(xafe.vinp) - v(xafe.vinn)
meas tran vin1 avg vin from=$&t0 to=$&t1
meas tran vin2 avg vin from=$&t3 to=$&t2
let vs = v(vdd)[0]
let release_us = t_release * 1e6
echo "afe_release_us = $&release_us"
wrdata bs.txt v(bs)
if abs(vin2 - vin1) > 1e-3*abs(vin1)
  echo "power: the input still moves ($&vin1 V, $&vin2 V): the PTAT has not settled; no figure"
else
  let analog = -idd * vs * 1e6
  let refuw = abs(iref) * v(vrp_src)[0] * 1e6
  echo "analog_uw = $&analog"
  echo "ref_uw = $&refuw"
end
.endc
.end
