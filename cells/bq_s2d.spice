* bq_s2d: resistor-loaded single-to-differential stage (draft v1)
.subckt bq_s2d VDD VSS IIN VINP VINN VCMS

* ---- input: PMOS M0 (2 cells) takes Idac into IIN; its gate GS is driven by the follower MNF
XM0Aa m0a1 GS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM0Ab m0a2 GS m0a1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM0Ac IIN GS m0a2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM0Ba m0b1 GS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM0Bb m0b2 GS m0b1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM0Bc IIN GS m0b2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNF VDD IIN GS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCIN IIN VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ---- +Idac into VINP: 2 cells
XMPAa mpa1 GS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPAb mpa2 GS mpa1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPAc VINP GS mpa2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPBa mpb1 GS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPBb mpb2 GS mpb1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPBc VINP GS mpb2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ---- Idac/2 into the NMOS diode VBS: 1 cell; -Idac from VINN: two NMOS cells
XMQa mq1 GS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMQb mq2 GS mq1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMQc VBS GS mq2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XNDa VBS VBS nd1 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNDb nd1 VBS nd2 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNDc nd2 VBS nd3 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNDd nd3 VBS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNAa VINN VBS na1 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNAb na1 VBS na2 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNAc na2 VBS na3 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNAd na3 VBS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNBa VINN VBS nb1 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNBb nb1 VBS nb2 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNBc nb2 VBS nb3 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNBd nb3 VBS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- follower sink, from a fixed leg (always on: no zero state)
XFLa fl1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFLb fl2 VSS fl1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFLc fl3 VSS fl2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFLd VFB VSS fl3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFND VFB VFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNS GS  VFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- RL = 14 x 9 kohm each side (same segment as R1 in bq_ptat)
XRPa VINP rp1  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPb rp1  rp2  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPc rp2  rp3  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPd rp3  rp4  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPe rp4  rp5  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPf rp5  rp6  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPg rp6  rp7  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPh rp7  rp8  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPi rp8  rp9  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPj rp9  rp10 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPk rp10 rp11 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPl rp11 rp12 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPm rp12 rp13 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPn rp13 VCMS VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNa VCMS rn1  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNb rn1  rn2  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNc rn2  rn3  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNd rn3  rn4  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNe rn4  rn5  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNf rn5  rn6  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNg rn6  rn7  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNh rn7  rn8  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNi rn8  rn9  VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNj rn9  rn10 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNk rn10 rn11 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNl rn11 rn12 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNm rn12 rn13 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNn rn13 VINN VSS sky130_fd_pr__res_high_po w=1 l=26.5

* ---- hold caps, 4 x 1.25 pF units a side
XCPa VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPb VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPc VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPd VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNa VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNb VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNc VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNd VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends bq_s2d
