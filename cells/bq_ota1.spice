* bq_ota1: chopped folded-cascode OTA with switched-capacitor CMFB
.subckt bq_ota1 VDD VSS INP INN OUTP OUTN IBIAS VCMO P1 P2 P1B P2B CHOP CHOPB

* input chopper
* W 2, L 0.15: 5.2 uA/um at VGS 0.82 V (nfet_01v8 ss_cold, L 0.15 table)
xsi1n INP CHOPB GA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi1p INP CHOP  GA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2n INN CHOPB GB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2p INN CHOP  GB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3n INP CHOP  GB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3p INP CHOPB GB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4n INN CHOP  GA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4p INN CHOPB GA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, ABBA units, lvt
* lvt: VGS 0.63 against 0.73 V at ss_cold (L 0.5 tables), tail VDS ~0.14 V at VCM 0.73 V
* lvt tt table, L 0.5: gm/ID 20 at 0.99 uA/um; 0.75 uA a 1 um unit sits below it (weak inversion)
xm1a1 FA GA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1a2 FA GA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b1 FB GB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b2 FB GB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 12 fingers
* gm/ID 19, L 2, tt table: 0.35 uA/um -> 0.25 uA a 1 um finger
xm0 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96

* PMOS sources, 9 fingers a side
* gm/ID 12, L 4, tt table: 0.17 uA/um -> W 1.5 a finger for 0.25 uA
xm3a FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.5 l=4 nf=9 ad=3.915 as=3.915 pd=32.22 ps=32.22
xm3b FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.5 l=4 nf=9 ad=3.915 as=3.915 pd=32.22 ps=32.22

* folding-node chopper
* W 1, L 0.15: 19 uA/um at VSG 1.4 V (pfet_01v8 tt, L 0.15 table)
xsf1 FA CHOP  SA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf2 FB CHOP  SB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf3 FA CHOPB SB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf4 FB CHOPB SA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascodes, 0.75 uA
* gm/ID 15, L 1, tt table: 0.275 uA/um -> W 3
xm5a OUTN VBP2 SA VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5b OUTP VBP2 SB VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* NMOS cascodes, 0.75 uA
* gm/ID 17, L 1, tt table: 1.05 uA/um -> W 1
xm7a OUTN VBN2 EA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7b OUTP VBN2 EB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink-drain chopper
* W 1, L 0.15: 39 uA/um at VGS 1.0 V (nfet_01v8 tt, L 0.15 table)
xsn1 DA CHOPB EA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 DB CHOPB EB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 DA CHOP  EB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 DB CHOP  EA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS sinks on CMC, 3 fingers a side
* tail's finger, 0.25 uA: CMC at V(IBIAS) at nominal current
xm9a DA CMC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xm9b DB CMC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* bias
* IBIAS diode, 4 fingers (1 uA)
xmnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
* VBP: 2 NMOS fingers into 2 PMOS fingers (0.5 uA, sources 9 : 2)
xmnp VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmpb VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
* VBP2: long PMOS diode, 0.25 uA
* VSG 1.40 V: 0.36 uA/um at L 12, 0.22 at L 20 (pfet_01v8 tt table) -> 0.42/16
xmnc VBP2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VBN2: two long NMOS in series, 0.25 uA
* VGS 0.90 V: 0.84 uA/um at L 20 (nfet_01v8 tt table) -> 0.5/40 (W 0.42 fails Pclm at ss)
xmpn   VBN2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmncd1 VBN2 VBN2 NCD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmncd2 NCD  VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CMFB capacitors, cap_mim_m3_1 units of 25 fF
* Cc: 2 units a side, output to CMC
xcca1 OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcca2 OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xccb1 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xccb2 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* Cs: 1 unit a side
xcsa QTA QBA sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcsb QTB QBB sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385

* CMFB switches, minimum transmission gates
* P1: Cs across output and CMC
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
