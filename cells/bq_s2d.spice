* bq_s2d: resistor-loaded single-to-differential stage (first cut)
* Ports: IIN  takes the current that bq_dac sinks (Idac, 2 uA at code 32, 27 C): the input of a
*             PMOS mirror; IIN sits at 0.80 .. 1.36 V over the corners (op);
*        VINP +Idac sourced into RLp (to VCMS), VINN -Idac pulled out of RLn (from VCMS);
*        VCMS input, the ~0.8 V reference from bq_sdm (benches: 0.8 V through 200 kohm, 2 pF).
* Vin = VINP - VINN = 2 Idac RL = 0.50 V at 27 C with Idac = 2 uA (RL = 14 x 9 kohm = 126 kohm).
* The input is not a plain diode: a pfet_01v8 diode at gm/ID 5 would sit at VDD - 1.54 V = 0.08 V at
* ss_cold (pfet table), below the DAC's compliance; the follower MNF sets the gate GS from IIN.
* Supply current at 1.8 V, 27 C: 2 uA into IIN (the DAC's), 2 uA into VINP, 1 uA into VBS,
* 0.7 uA follower, 0.13 uA leg (5.9 uA from VDD in all, op).
.subckt bq_s2d VDD VSS IIN VINP VINN VCMS

* ---- PMOS cells: three series pfet W 15 L 20 (900 um2), 1 uA; gm/ID 5 at L 20 um, VDS 0.6 V, tt
* (pfet_01v8 table): 0.25 uA/um -> 0.083 uA/um on L 60 -> W 15 um for 1.25 uA at gm/ID 5, ~1.0 uA
* at gm/ID ~5.5. The L 60 stack (not L 40) halves the drift of the VINP current with VINP's
* temperature swing (s2d_offset systematic part 635 -> 235 uV, scratch runs).
* ---- input: PMOS M0 (2 cells) takes Idac into IIN; its gate GS is driven by the follower MNF
* MNF: W 4 L 2 at 0.7 uA, gm/ID ~20 (nfet_01v8 table, L 2 um, VDS 0.6 V: 0.26 uA/um at gm/ID 20);
* CIN 9.8 pF on IIN sets the loop (gm of M0 over CIN, 11 uS / 10 pF) below the GS pole (step runs:
* settled in ~15 us, stable at tt, ss_cold, ff_hot).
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
* NMOS cell: four series nfet W 16 L 20 (1280 um2), 1 uA: 0.25 uA/um at L 20, between gm/ID 7
* (0.46 uA/um) and 5 at VDS 0.5 V, tt (nfet_01v8 table), gm/ID ~6 .. 7: the lower knee keeps the
* sink saturated at VINN = 0.47 V (105 C); W 5 (gm/ID 5) lost 0.9 % at 105 C (scratch runs).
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

* ---- follower sink, from a fixed leg (always on: no zero state); four pfet W 0.42 L 20 with
* VSG = VDD (0.13 uA at tt), FNS = 4 x FND
XFLa fl1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFLb fl2 VSS fl1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFLc fl3 VSS fl2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFLd VFB VSS fl3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFND VFB VFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNS GS  VFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- RL = 14 x 9 kohm each side (same res_high_po segment as R1 in bq_ptat: RL/R1 = 14/6)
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

* ---- hold caps, 4 x 1.25 pF cap_mim_m3_1 units a side (5 pF = 25 Cs1)
XCPa VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPb VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPc VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPd VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNa VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNb VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNc VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNd VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends bq_s2d
