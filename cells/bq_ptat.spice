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
XPO1a po1 G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPO1b IBIAS_OTA1 G po1 VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPO2a po2 G VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPO2b IBIAS_OTA2 G po2 VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPAXa pax G VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPAXb IBIAS_AUX G pax VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPBa pb G VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.6 ps=3.6
XPBb VBN G pb VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.6 ps=3.6

* ---- loop amplifier, stage 1: NMOS pair, PMOS mirror load
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMT  T   VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
XM1  D   A   T   VSS sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.6 ps=240.6
XM2  X2  B   T   VSS sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.6 ps=240.6
XM3a n3 D VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.6 ps=60.6
XM3b D  D n3  VDD sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.6 ps=60.6
XM4a n4 D VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.6 ps=60.6
XM4b X2 D n4  VDD sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.6 ps=60.6
* stage 2: PMOS common source into an NMOS sink, drives G
XM5  G  X2  VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.6 ps=60.6
XM6  G  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
* Miller compensation
XRZ  G  nc VSS sky130_fd_pr__res_high_po w=1 l=306
XCC  nc X2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ---- start-up
XMSPa s1 VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSPb s2 VBN s1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSPc s3 VBN s2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSPd XS VBN s3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSD  XS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMS1  G  XS  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends bq_ptat
