sdm_swing: integrator swings over a 256-clock conversion at mu's ends (design review R1)
* bq_sdm alone, from an ideal differential input mu * Vref about VCM (mu 0.42 and 0.80, the
* ends that trim codes 0 and 63 reach over -40 .. 105 C), biased by ideal currents and
* clocked by the bench with bq_clkgen's timing (as in mod_offset). benches/conv_post.py reads
* the conversion as conv256 does and prints x1_side_v and x2_side_v: the largest excursion
* of any integrator output from VCM, against the 0.2 V a side that the OTAs' gain is taken
* over (row 1). The reference is the bench reference (1 kohm, 5 pF at each pin).
* LOOP_RST falls at 81 us (40 clocks): from the operating point the OTAs' switched-capacitor
* CMFB needs some 20 clocks to bring the outputs up to VCMO (design-failure notes).
.include cells/bq_sdm.spice
.param mu=0.42

vdd vdd 0 {vdd}
vrp vrp_src 0 1.225
vrn vrn_src 0 0.375
rrp vrp_src vrefp 1k
rrn vrn_src vrefn 1k
crp vrefp 0 5p
crn vrefn 0 5p
* input: +-mu Vref / 2 about the modulator's own VCM
ecm vcm_buf 0 vcm 0 1
vdp vinp vcm_buf {mu*0.425}
vdn vcm_buf vinn {mu*0.425}
vp1 p1 0 pulse(0 {vdd} 0.525u 1n 1n 974n 2u)
vp1d p1d 0 pulse(0 {vdd} 0.525u 1n 1n 979n 2u)
vp2 p2 0 pulse(0 {vdd} 1.530u 1n 1n 969n 2u)
vp2d p2d 0 pulse(0 {vdd} 1.530u 1n 1n 974n 2u)
bp1b p1b 0 V = {vdd} - V(p1)
bp1db p1db 0 V = {vdd} - V(p1d)
bp2b p2b 0 V = {vdd} - V(p2)
bp2db p2db 0 V = {vdd} - V(p2d)
vch chop 0 pulse(0 {vdd} 0.515u 1n 1n 1999n 4u)
bchb chopb 0 V = {vdd} - V(chop)
bcmp cmpclk 0 V = V(p1)
vrst loop_rst 0 pwl(0 {vdd} 81.0u {vdd} 81.005u 0)
ib1 vdd ib1 1u
ib2 vdd ib2 0.5u
ibx vdd ibx 0.5u
xsdm vdd 0 vinp vinn vrefp vrefn vcm p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk
+ ib1 ib2 ibx loop_rst bs bq_sdm

.control
save v(bs) v(loop_rst) v(p1) v(p2) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm)
+ v(xsdm.x1p) v(xsdm.x1n) v(xsdm.x2p) v(xsdm.x2n)
tran 10n 600u 0 50n
linearize
set wr_singlescale
wrdata sdm_swing.txt v(bs) v(loop_rst) v(p1) v(p2) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm)
+ v(xsdm.x1p) v(xsdm.x1n) v(xsdm.x2p) v(xsdm.x2n)
.endc
.end
