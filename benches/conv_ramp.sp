conv_ramp: whole bq_afe with bq_ctrl (d_cosim), START given during the supply ramp
* project row count_ramp (the second review's case 3): the supply ramps 0 -> VDD in 10 us from
* t = 0 with every node at zero, the host holds RST_N low until 2 us and raises START at 5 us,
* during the ramp, holding it past BUSY; bq_ctrl's settling wait of 32 clocks is then all the
* front end gets to start before LOOP_RST is released. The conversion's COUNT is judged as a
* settled one: against 256 vin/vref of the same run, with the input not moving over it
* (conv_post's vin_drift_pct; a moving input leaves count_error out and the row fails).
.include cells/bq_sdm.spice
.include cells/bq_afe.spice
.param trim=32
.include benches/afe_board.inc
.param t_rstn=2u t_start=5u t_start_end=16u mode=0 t_stop=594u
.include benches/ctrl_board.inc
.control
* the supply from zero: a 10 us ramp
let vf = @vdd[pwl]
let vfin = vf[1]
alter @vdd[pwl] = [ 0 0 10e-6 $&vfin 1 $&vfin ]
.endc
.include benches/conv_ctrl.inc
.end
