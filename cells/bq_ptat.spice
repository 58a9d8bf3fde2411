* bq_ptat: self-biased dVBE/R1 PTAT current generator with its own start-up
* draft v1 (sizes being set)
.subckt bq_ptat VDD VSS IPTAT_DAC IBIAS_OTA1 IBIAS_OTA2 IBIAS_AUX

* ---- dVBE core: Q1 (1 unit) and Q2 (8 units), collectors and bases at VSS
XQ1  VSS VSS A  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 = 6 x 9 kohm segments
XR1a B  r1 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1b r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1c r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1d r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1e r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1f r5 E2 VSS sky130_fd_pr__res_high_po w=1 l=26.5

* ---- PMOS mirror on G (two series devices each)
XP1a p1 G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP1b A  G p1  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP2a p2 G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP2b B  G p2  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPDa pd G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPDb IPTAT_DAC G pd VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPO1a po1 G VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPO1b IBIAS_OTA1 G po1 VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPO2a po2 G VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 ad=0.72 as=0.72 pd=5.58 ps=5.58
XPO2b IBIAS_OTA2 G po2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 ad=0.72 as=0.72 pd=5.58 ps=5.58
XPAXa pax G VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 ad=0.72 as=0.72 pd=5.58 ps=5.58
XPAXb IBIAS_AUX G pax VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 ad=0.72 as=0.72 pd=5.58 ps=5.58
XPBa pb G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPBb VBN G pb VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ---- loop amplifier bias, from VDD (not from G)
XBLa bl1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBLb bl2 VSS bl1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBLc VBF VSS bl2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNF VBF VBF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- loop amplifier stage 1: NMOS pair, PMOS mirror load (A on the diode side)
XMT  T   VBF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1  D   A   T   VSS sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2  X2  B   T   VSS sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM3a n3a D VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3b D D n3a VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4a n4a D VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4b X2 D n4a VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* stage 2: PMOS common source (four loads) into a fixed NMOS sink, drives G
XM5  G   X2 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6  G   VB6 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M6 is enabled only once the start-up has let go (XS low): while the core is off nothing in
* the amplifier pulls G down, so the start-up alone leaves the zero state
XM6E VB6 XSB VBF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6D VB6 XS  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP XSB XS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN XSB XS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller compensation with a nulling resistor
XRZ  G  nc VSS sky130_fd_pr__res_high_po w=1 l=350
XCC  nc X2 sky130_fd_pr__cap_mim_m3_1 w=77 l=77

* ---- start-up: VBN senses the core current (PB into MNB)
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XS is pulled up by a weak fixed stack and down by MSD once the core conducts
XMSPa s1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPb s2 VSS s1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPc s3 VSS s2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPd XS VSS s3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSD  XS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* hysteresis: once XS falls and the core conducts, MSH1-MSH2 pull XS further down, so the
* start-up cannot settle half-on at its own release threshold
XMSH1 XS XSB hs VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH2 hs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 Y  XS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSG Y  XS G   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSX X2 XS G   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSY D  XS X2  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bq_ptat
