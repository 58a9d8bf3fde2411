* bq_ota2: second integrator OTA, bq_ota1 folded cascode at half current, no chopper

.subckt bq_ota2 VDD VSS INP INN OUTP OUTN IBIAS VCMO P1 P2 P1B P2B

* ---- input pair: two units a side
* gm/ID 20 at L 0.5, VDS 1.0 (nfet_01v8 tt table): 0.75 uA/um -> W 0.5 um a unit for 0.34 uA;
* gm1 about 14 uS a side at 27 C.
xm1a1 FA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1a2 FA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1b1 FB INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1b2 FB INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- NMOS finger (W 0.5, L 2): gm/ID 19 at L 2, VDS 0.2 (nfet_01v8 tt table): 0.35 uA/um ->
* 0.125 uA a finger, weak inversion. Tail: 12 fingers (1.5 uA nominal).
xm0 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=12 ad=1.74 as=1.74 pd=18.96 ps=18.96

* ---- PMOS sources: 9 PMOS fingers a side (1.125 uA)
* PMOS finger (W 0.75, L 4): gm/ID 12 at L 4, VDS 0.3 (pfet_01v8 tt table): 0.17 uA/um ->
* W 0.74 um for 0.125 uA.
xm3a FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.75 l=4 nf=9 ad=1.953 as=1.953 pd=18.72 ps=18.72
xm3b FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.75 l=4 nf=9 ad=1.953 as=1.953 pd=18.72 ps=18.72

* ---- PMOS cascodes, 0.375 uA: gm/ID 15 at L 1, VDS 0.6 (pfet_01v8 tt table): 0.275 uA/um
* -> W 1.36, so 1.5 um.
xm5a OUTN VBP2 FA VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm5b OUTP VBP2 FB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- NMOS cascodes, 0.375 uA: gm/ID 17 at L 1, VDS 0.5 (nfet_01v8 tt table): 1.05 uA/um
* -> W 0.36; 0.5 um (above the minimum), gm/ID near 19.
xm7a OUTN VBN2 DA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm7b OUTP VBN2 DB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- NMOS sinks on CMC: 4 NMOS fingers a side, the IBIAS diode's finger
* 3 fingers left CMC 16 mV above IBIAS (tt, in bq_sdm): output CM 16 mV above VCMO
xm9a DA CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
xm9b DB CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32

* ---- bias
* IBIAS diode: 4 NMOS fingers (0.5 uA)
xmnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
* PMOS diode VBP: 2 NMOS fingers pull 0.25 uA from 2 PMOS fingers (ratio 9 : 2)
xmnp VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xmpb VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 nf=2 ad=0.434 as=0.434 pd=4.16 ps=4.16
* PMOS cascode gate VBP2: 1 NMOS finger (0.125 uA) through bq_ota1's long PMOS diode at half
* the W/L, two W 0.42, L 16 in series (VSG 1.40 V: ID/W 0.36 uA/um at L 12, 0.22 at L 20,
* pfet_01v8 tt table, VDS 1.0).
xmnc VBP2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpc1 PC VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpc2 VBP2 VBP2 PC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NMOS cascode gate VBN2: 1 PMOS finger (0.125 uA) into four W 0.5, L 20 NMOS in series (bq_ota1's
* diode at half the W/L; VGS 0.90 V: ID/W 0.84 uA/um at L 20, nfet_01v8 tt table, VDS 0.9).
xmpn VBN2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=4 ad=0.217 as=0.217 pd=2.08 ps=2.08
xmncd1 VBN2 VBN2 NC1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmncd2 NC1 VBN2 NC2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmncd3 NC2 VBN2 NC3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmncd4 NC3 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- switched-capacitor CMFB
* Unit cap_mim_m3_1 2.35 x 2.35 um: 2 fF/um2 x (2.35 + 0.15 um, the kit's dw)^2 = 12.5 fF.
* Cc = 2 units a side (25 fF), with the sinks' gates passing about 0.6 of the output CM to
* CMC; Cs = 1 unit a side.
xcca1 OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcca2 OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xccb1 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xccb2 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcsa QTA QBA sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcsb QTB QBB sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
* CMFB switches: minimum transmission gates (W 0.42, L 0.15), as in bq_ota1. P1: Cs across
* output and CMC; P2: Cs between VCMO and VB = IBIAS.
xs1tan QTA P1 OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tap QTA P1B OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1ban QBA P1 CMC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bap QBA P1B CMC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tbn QTB P1 OUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tbp QTB P1B OUTP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bbn QBB P1 CMC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bbp QBB P1B CMC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tan QTA P2 VCMO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tap QTA P2B VCMO VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2ban QBA P2 IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bap QBA P2B IBIAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tbn QTB P2 VCMO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tbp QTB P2B VCMO VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bbn QBB P2 IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bbp QBB P2B IBIAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bq_ota2
