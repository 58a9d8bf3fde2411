sdm_swing: integrator swings over a 256-clock conversion at mu 0.42 and 0.80
.include cells/bq_sdm.spice
.param mu=0.42
.param vref={0.85*10/14}

vdd vdd 0 {vdd}
* reference
vrp vrp_src 0 {0.8+vref/2}
vrn vrn_src 0 {0.8-vref/2}
rrp vrp_src vrefp 1k
rrn vrn_src vrefn 1k
crp vrefp 0 5p
crn vrefn 0 5p
* input: +-mu Vref / 2 about VCM
ecm vcm_buf 0 vcm 0 1
vdp vinp vcm_buf {mu*vref/2}
vdn vcm_buf vinn {mu*vref/2}
* clock
vck ck_src 0 pulse(0 {vdd} 0.5u 2n 2n 998n 2u)
rck ck_src clk 50
cck clk 0 2p
ven en 0 {vdd}
vchen chop_en 0 {vdd}
xclk vdd 0 clk en chop_en p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk bq_clkgen
vrst loop_rst 0 pwl(0 {vdd} 81.0u {vdd} 81.005u 0)
* bias
ib1 vdd ib1 1u
ib2 vdd ib2 0.5u
xsdm vdd 0 vinp vinn vrefp vrefn vcm p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk
+ ib1 ib2 loop_rst bs bq_sdm

* Gear: trapezoidal ringing in 50 ns steps flipped the bit latch
.option method=gear

.control
save v(bs) v(loop_rst) v(p1) v(p2) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm)
+ v(xsdm.x1p) v(xsdm.x1n) v(xsdm.x2p) v(xsdm.x2n) v(chop)
tran 10n 600u 0 50n
linearize
set wr_singlescale
wrdata sdm_swing.txt v(bs) v(loop_rst) v(p1) v(p2) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm)
+ v(xsdm.x1p) v(xsdm.x1n) v(xsdm.x2p) v(xsdm.x2n) v(chop)
.endc
.end
