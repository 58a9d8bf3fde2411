mod_offset: modulator input-referred offset from integrator 1's drift, input shorted
.include cells/bq_sdm.spice
.param chop_en=0
.param a1=0.25

vdd vdd 0 {vdd}
* clock
vck ck_src 0 pulse(0 {vdd} 0.5u 2n 2n 998n 2u)
rck ck_src clk 50
cck clk 0 2p
ven en 0 {vdd}
vchen chop_en 0 {vdd*chop_en}
xclk vdd 0 clk en chop_en p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk bq_clkgen
* loop reset: 20 clocks, until the CMFB loops have settled
vrst loop_rst 0 pwl(0 {vdd} 41.0u {vdd} 41.005u 0)
vref vref 0 0.8
ib1 vdd ib1 1u
ib2 vdd ib2 0.5u
xsdm vdd 0 vcm vcm vref vref vcm p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk
+ ib1 ib2 loop_rst bs bq_sdm

.control
save v(p2) v(chop) v(xsdm.x1p) v(xsdm.x1n)
* run 1: chopping off
tran 10n 78u 0 50n
let ta = -1
let tb = -1
meas tran ta when v(p2)=0.9 rise=23
meas tran tb when v(p2)=0.9 rise=39
if (ta > 0) & (tb > ta)
  let x1 = v(xsdm.x1p) - v(xsdm.x1n)
  let tas = ta - 20n
  let tbs = tb - 20n
  meas tran xa find x1 at=$&tas
  meas tran xb find x1 at=$&tbs
  let vos = (xb - xa) / (16 * 0.25) * 1e6
  echo "vos_off_uv = $&vos"
else
  echo "mod_offset: P2 edges not found with chopping off; no figure"
end
* run 2: chopping on
alterparam chop_en=1
reset
tran 10n 78u 0 50n
let ta = -1
let tb = -1
meas tran ta when v(p2)=0.9 rise=23
meas tran tb when v(p2)=0.9 rise=39
if (ta > 0) & (tb > ta)
  let x1 = v(xsdm.x1p) - v(xsdm.x1n)
  let tas = ta - 20n
  let tbs = tb - 20n
  meas tran xa find x1 at=$&tas
  meas tran xb find x1 at=$&tbs
  let vos = (xb - xa) / (16 * 0.25) * 1e6
  echo "vos_on_uv = $&vos"
* clocks of the window on which CHOP did not toggle
  meas tran cprev find v(chop) at=$&tas
  let nmiss = 0
  let nread = 0
  foreach k 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let tk = -1
    meas tran tk when v(p2)=0.9 rise=$k
    if tk > 0
      let tks = tk - 20n
      meas tran cnow find v(chop) at=$&tks
      let nread = nread + 1
      if abs(cnow - cprev) < 0.8
        let nmiss = nmiss + 1
      end
      let cprev = cnow
    end
  end
  if nread = 16
    echo "chop_missing_on = $&nmiss"
  else
    echo "mod_offset: P2 edges of the window not found; no chop_missing_on"
  end
else
  echo "mod_offset: P2 edges not found with chopping on; no figure"
end
.endc
.end
