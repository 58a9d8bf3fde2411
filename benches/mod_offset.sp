mod_offset: modulator input-referred offset, integrator-1 drift with the input shorted
* Reported rows mod_offset_chop_off and mod_offset_chop_on (20 mismatch samples, tt).
* bq_sdm with VINP = VINN = VCM and VREFP = VREFN (no reference charge), biased by ideal
* currents and clocked by the bench at 500 kHz with bq_clkgen's timing (P1 on the first
* half, 25 ns gaps, D phases 5 ns late, 1 ns edges, CHOP changing in the gap before P1):
* a transistor-level clock generator here would cost twenty times the simulation time and
* add nothing that this offset depends on but its edges. After LOOP_RST, integrator 1
* integrates only what its OTA and switches add: the differential output x1 moves by
* a1 Vos each clock, so Vos = (x1[k0 + N] - x1[k0]) / (N a1), x1 read just before P2 rises
* (held), N = 32 clocks (even, so a chopped offset cancels). The run is made with CHOP_EN
* low, then again with CHOP_EN high on the same mismatch sample (alterparam and reset keep
* the sample). A missing edge or a failed measure voids the figure.
.include cells/bq_sdm.spice
.param chop_en=0
.param a1=0.25

vdd vdd 0 {vdd}
vp1 p1 0 pulse(0 {vdd} 0.525u 1n 1n 974n 2u)
vp1d p1d 0 pulse(0 {vdd} 0.525u 1n 1n 979n 2u)
vp2 p2 0 pulse(0 {vdd} 1.530u 1n 1n 969n 2u)
vp2d p2d 0 pulse(0 {vdd} 1.530u 1n 1n 974n 2u)
bp1b p1b 0 V = {vdd} - V(p1)
bp1db p1db 0 V = {vdd} - V(p1d)
bp2b p2b 0 V = {vdd} - V(p2)
bp2db p2db 0 V = {vdd} - V(p2d)
* CHOP toggles once a clock, 10 ns before P1 rises; held at 0 when chop_en = 0
vch chop 0 pulse(0 {vdd*chop_en} 0.515u 1n 1n 1999n 4u)
bchb chopb 0 V = {vdd} - V(chop)
bcmp cmpclk 0 V = V(p1)
vrst loop_rst 0 pwl(0 {vdd} 7.0u {vdd} 7.005u 0)
vref vref 0 0.8
ib1 vdd ib1 1u
ib2 vdd ib2 0.5u
ibx vdd ibx 0.5u
xsdm vdd 0 vcm vcm vref vref vcm p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk
+ ib1 ib2 ibx loop_rst bs bq_sdm

.control
save v(p2) v(xsdm.x1p) v(xsdm.x1n)
* run 1: chopping off
tran 10n 76u 0 50n
let ta = -1
let tb = -1
meas tran ta when v(p2)=0.9 rise=5
meas tran tb when v(p2)=0.9 rise=37
if (ta > 0) & (tb > ta)
  let x1 = v(xsdm.x1p) - v(xsdm.x1n)
  let tas = ta - 20n
  let tbs = tb - 20n
  meas tran xa find x1 at=$&tas
  meas tran xb find x1 at=$&tbs
  let vos = (xb - xa) / (32 * 0.25) * 1e6
  echo "vos_off_uv = $&vos"
else
  echo "mod_offset: P2 edges not found with chopping off; no figure"
end
* run 2: chopping on, same mismatch sample
alterparam chop_en=1
reset
tran 10n 76u 0 50n
let ta = -1
let tb = -1
meas tran ta when v(p2)=0.9 rise=5
meas tran tb when v(p2)=0.9 rise=37
if (ta > 0) & (tb > ta)
  let x1 = v(xsdm.x1p) - v(xsdm.x1n)
  let tas = ta - 20n
  let tbs = tb - 20n
  meas tran xa find x1 at=$&tas
  meas tran xb find x1 at=$&tbs
  let vos = (xb - xa) / (32 * 0.25) * 1e6
  echo "vos_on_uv = $&vos"
else
  echo "mod_offset: P2 edges not found with chopping on; no figure"
end
.endc
.end
