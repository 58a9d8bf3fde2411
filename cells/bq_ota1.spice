* bq_ota1: first integrator's OTA. Fully differential folded cascode, NMOS input, with
* switched-capacitor CMFB and chopper switches at its input and at its two low-impedance
* node pairs (the folding nodes and the sink drains), so that the offset and 1/f noise of the
* input pair, the PMOS sources and the NMOS sinks all leave the band.
*
* Ports
*   VDD VSS      supply (1.62 .. 1.98 V) and ground
*   INP INN      inputs (the integrator's summing nodes); input CM VCMI 0.70 .. 0.85 V at
*                1.62 V (0.80 V nominal; above about 0.85 V at ss, -40 C the input switches'
*                channel closes between the NMOS and the PMOS thresholds)
*   OUTP OUTN    outputs, CM held at VCMO by the SC CMFB, +-0.2 V a side of swing
*   IBIAS        bias: 1.0 uA at 27 C (PTAT) sourced INTO this pin, into the NMOS diode mnb
*                (pin at about 0.55 .. 0.67 V); it is also the CMFB's reference VB
*   VCMO         output CM reference (about 0.8 V); the CMFB samples VCMO - VB onto Cs on P2
*   P1 P2 P1B P2B  non-overlapping clocks and complements; Cs sits across the output and CMC
*                on P1 and is refreshed on P2
*   CHOP CHOPB   chopper state, static or swapped at the start of P1: CHOP = 0, CHOPB = VDD
*                is the straight state (INP on the a-side gate); CHOP = VDD, CHOPB = 0 swaps
*                the input, the folding nodes and the sink drains together
* Current at 27 C: 6.5 uA from VDD including the 1 uA into IBIAS (budget 7 uA): core 2 x 2.25
* uA (input pair 1.37 uA a side from a 2.75 uA tail, cascode branches 0.75 uA), bias branches
* 0.5 + 0.25 + 0.25 uA. All bias currents are PTAT (+0.33 %/K).
*
* Sizing: the gm/ID tables (sizing/tables, W 10 um) set each current density; mirrors are
* built of equal unit devices (one W and L, separate instances: the kit's models are binned in
* W, so unequal widths would not mirror in their ratio, and m= copies would share one mismatch
* draw). Input pair choice, from the ss_cold table (1.62 V, -40 C): a PMOS pair needs |VGS| 1.17
* V at gm/ID 18 (L 0.5), which with VCMI 0.8 V puts its tail at 1.97 V, above the supply; an
* NMOS pair needs 0.73 V at gm/ID 20 (L 0.5), leaving its tail about 0.09 V, enough for a weak-
* inversion tail (4 UT = 80 mV at -40 C). Outputs at VCMO +-0.2 V leave 0.62 V for the PMOS
* source and cascode at 1.62 V, and 0.6 V for the NMOS cascode and sink.

.subckt bq_ota1 VDD VSS INP INN OUTP OUTN IBIAS VCMO P1 P2 P1B P2B CHOP CHOPB

* ---- input chopper: transmission gates, straight on CHOPB, crossed on CHOP
* W 2 um at L 0.15: ID/W 5.2 uA/um at VGS 0.82 V, VDS 0.1 V (nfet_01v8 ss_cold, L 0.15 table),
* about 10 kohm before body effect; with it, 80 kohm at 0.8 V (ss, -40 C, simulated) against
* the 10 fF gate: a pole above 150 MHz, a few degrees off the P1 margin. Wider switches add
* their own junctions to the gate and more injected charge.
xsi1n INP CHOPB GA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi1p INP CHOP  GA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2n INN CHOPB GB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2p INN CHOP  GB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3n INP CHOP  GB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3p INP CHOPB GB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4n INN CHOP  GA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4p INN CHOPB GA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- input pair: two units a side (common centroid ABBA in layout)
* gm/ID 20 at L 0.5, VDS 1.0 (nfet_01v8 tt table): 0.75 uA/um -> W 1 um a unit for 0.69 uA;
* gm1 = 1.37 uA x 19.5 = 27 uS a side at 27 C (simulated), >= 25 uS. L 0.5 keeps the gate
* small (1 um2 a side) for the input switch's pole; 1/f and offset are chopped.
xm1a1 FA GA TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1a2 FA GA TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b1 FB GB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b2 FB GB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- NMOS unit (W 1, L 2): gm/ID 19 at L 2, VDS 0.2 (nfet_01v8 tt table): 0.35 uA/um, so a
* 1 um unit carries 0.25 uA at the diode's VGS; weak inversion lets the tail saturate at
* 4 UT (0.09 V at ss, -40 C, simulated). Tail: 12 units, 3 uA nominal (2.75 uA at its VDS).
xm0_0  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_1  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_2  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_3  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_4  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_5  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_6  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_7  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_8  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_9  TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_10 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0_11 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- PMOS sources: 9 PMOS units a side (2.25 uA: 1.37 for the pair, 0.75 for the cascode)
* PMOS unit (W 1.5, L 4): gm/ID 12 at L 4, VDS 0.3 (pfet_01v8 tt table): 0.17 uA/um -> W 1.48
* um for 0.25 uA. Moderate inversion keeps gm3 (noise, offset: chopped) at half of gm1 and
* vdsat near 0.14 V; L 4 gives gm/gds 238 at the folding node.
xm3a_0 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_1 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_2 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_3 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_4 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_5 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_6 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_7 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_8 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_0 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_1 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_2 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_3 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_4 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_5 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_6 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_7 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_8 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- folding-node chopper (PMOS only: the nodes sit 0.2 .. 0.4 V below VDD)
* W 1 at L 0.15: ID/W 19 uA/um at VSG 1.4 V, VDS 0.1 V (pfet_01v8 tt, L 0.15 table): about
* 5 kohm, small against the cascode's 1/gm5 of 80 kohm, and 1 um of junction on the node.
xsf1 FA CHOP  SA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf2 FB CHOP  SB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf3 FA CHOPB SB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf4 FB CHOPB SA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- PMOS cascodes, 0.75 uA
* gm/ID 15 at L 1, VDS 0.6 (pfet_01v8 tt table): 0.275 uA/um -> W 2.73, so 3 um; gm/gds 332;
* gm5 11 uS puts the folding-node pole near 60 MHz (estimate), above the 7 .. 16 MHz crossings.
xm5a OUTN VBP2 SA VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5b OUTP VBP2 SB VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- NMOS cascodes, 0.75 uA
* gm/ID 17 at L 1, VDS 0.5 (nfet_01v8 tt table): 1.05 uA/um -> W 0.72, so 1 um; gm/gds 156.
xm7a OUTN VBN2 EA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7b OUTP VBN2 EB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- sink-drain chopper (NMOS only: the nodes sit 0.2 .. 0.4 V above VSS)
* W 1 at L 0.15: ID/W 39 uA/um at VGS 1.0 V, VDS 0.1 V (nfet_01v8 tt, L 0.15 table): under
* 3 kohm against the cascode's 1/gm7 of 80 kohm.
xsn1 DA CHOPB EA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 DB CHOPB EB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 DA CHOP  EB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 DB CHOP  EA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- NMOS sinks, gates on the CMFB node CMC: 3 NMOS units a side (0.75 uA), the same unit
* as the IBIAS diode (4 units, 1 uA), so CMC settles at V(IBIAS) when the currents are nominal
* and the SC CMFB's reference VB = V(IBIAS) puts the output CM at VCMO.
xm9a_0 DA CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9a_1 DA CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9a_2 DA CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9b_0 DB CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9b_1 DB CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9b_2 DB CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bias
* IBIAS diode: 4 NMOS units (1 uA)
xmnb_0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb_3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS diode VBP for the sources: 2 NMOS units pull 0.5 uA from 2 PMOS units (ratio 9 : 2)
xmnp_0 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp_1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb_0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpb_1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PMOS cascode gate VBP2: 1 NMOS unit (0.25 uA) through a long PMOS diode whose VSG exceeds
* the cascode's by the sources' VDS. VSG 1.40 V at 0.25 uA: ID/W 0.36 uA/um at L 12 and 0.22
* at L 20 (pfet_01v8 tt table, VDS 1.0) -> W 0.42, L 16: VSG 1.43 V, VSD of the sources 0.30 V
* at 27 C, 0.20 V at -40 C, 0.43 V at 105 C (simulated; the strong-inversion diode gains on the
* weak-inversion cascode as T rises).
xmnc  VBP2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc  VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NMOS cascode gate VBN2: 1 PMOS unit (0.25 uA) into two long NMOS in series (one L 40 diode).
* VGS 0.90 V: ID/W 0.84 uA/um at L 20 (nfet_01v8 tt table, VDS 0.9) -> W/L 0.5/40 for 0.25 uA
* (W 0.5, not 0.42: the W 0.42, L 20 bin fails BSIM's Pclm check at ss). VGS 0.91 V puts the
* sinks' VDS at 0.31 V (27 C), 0.20 (-40 C), 0.40 (105 C, simulated).
xmpn   VBN2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmncd1 VBN2 VBN2 NCD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmncd2 NCD  VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- switched-capacitor CMFB
* Unit cap_mim_m3_1 3.385 x 3.385 um: 2 fF/um2 x (3.385 + 0.15 um, the kit's dw)^2 = 25.0 fF
* (the modulator's unit). Cc = 2 units a side (50 fF) from each output to CMC: with the sinks'
* gates it passes about 0.6 of the output CM to CMC; Cs = 1 unit a side: each clock moves Cc a
* third of the way to Cs's VCMO - VB.
xcca1 OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcca2 OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xccb1 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xccb2 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcsa QTA QBA sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcsb QTB QBB sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* CMFB switches, minimum transmission gates (W 0.42, L 0.15): the least injected charge; at
* 0.8 .. 0.9 V and ss, -40 C they are 0.5 .. 2 Mohm (scaled from the simulated W 2 gate),
* 100 ns with 25 fF, settled in a 0.95 us phase. P1: Cs across output and CMC.
xs1tan QTA P1  OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tap QTA P1B OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1ban QBA P1  CMC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bap QBA P1B CMC  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tbn QTB P1  OUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tbp QTB P1B OUTP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bbn QBB P1  CMC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bbp QBB P1B CMC  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* P2: Cs between VCMO and VB = IBIAS
xs2tan QTA P2  VCMO  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tap QTA P2B VCMO  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2ban QBA P2  IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bap QBA P2B IBIAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tbn QTB P2  VCMO  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tbp QTB P2B VCMO  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bbn QBB P2  IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bbp QBB P2B IBIAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bq_ota1
