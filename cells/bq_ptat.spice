* bq_ptat: self-biased dVBE/R1 PTAT current generator with its own start-up
.subckt bq_ptat VDD VSS IPTAT_DAC IBIAS_OTA1 IBIAS_OTA2 IBIAS_AUX

* ---- dVBE core: Q1 (1 unit, centre of a 3x3 array) and Q2 (8 units around it), separate
* instances; collectors and bases at VSS; 1 uA each side (VBE 0.80 / 0.68 / 0.53 V at -40 / 27 / 105 C)
XQ1  VSS VSS A  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 = 6 x 9 kohm res_high_po segments (w 1, l 26.5: 8.99 kohm at 27 C, op), 53.9 kohm;
* bq_s2d's RL uses the same segment, so RL/R1 is a count ratio (14/6) and its TC cancels
XR1a B  r1 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1b r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1c r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1d r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1e r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1f r5 E2 VSS sky130_fd_pr__res_high_po w=1 l=26.5

* ---- PMOS mirror on G. P1, P2 and PD are signal-chain devices (design review R7): two series
* devices W 10 L 20 each (400 um2), gm/ID 5 at L 20 um, VDS 0.5 V, tt (pfet_01v8 table):
* 0.25 uA/um -> halved by the L 40 stack -> W 10 um for 1.0 uA at gm/ID ~5 (VSG 1.40 V, G 0.41 V).
* ss_cold: gm/ID 6 at 0.22 uA/um (same table), G 0.20 V. PD copies P2 into IPTAT_DAC.
XP1a p1 G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP1b A  G p1  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP2a p2 G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP2b B  G p2  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPDa pd G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPDb IPTAT_DAC G pd VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
* bias outputs: the same two-device L 40 stack as P1 (W 10 for 1 uA, W 5 for 0.5 uA); a shorter
* L 10 stack gave +16 % at 0.5 uA (short-channel effects); op at tt: 1.01 / 0.53 / 0.53 uA
XPO1a po1 G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPO1b IBIAS_OTA1 G po1 VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPO2a po2 G VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPO2b IBIAS_OTA2 G po2 VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAXa pax G VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAXb IBIAS_AUX G pax VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PB: 0.1 uA into MNB, the core-current sense for the start-up (VBN)
XPBa pb G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPBb VBN G pb VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ---- loop amplifier bias, from VDD (not from G): a G-referred bias on M6 made the G node
* regenerative (docs note). Three pfet W 0.42 L 20 in series with VSG = VDD, gm/ID ~3 at L 20 um
* (pfet_01v8 table, tt: 0.66 uA/um at VSG 1.68 V) over L 60: 0.18 uA into MNF at tt (op);
* 0.1 .. 0.3 uA over the corners.
XBLa bl1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBLb bl2 VSS bl1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBLc VBF VSS bl2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNF VBF VBF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- loop amplifier stage 1: NMOS pair, PMOS mirror load (A on the diode side)
* MT: 4 x MNF (L 4), 0.9 uA tail at tt (op); gm/ID 12 at L 4 um, VDS 0.3 V, tt (nfet_01v8 table):
* 0.79 uA/um -> W 4 um runs at VDS ~0.15 V, where the tail sits at 105 C.
* M1, M2: W 120 L 20 (2400 um2, sigma dVt 97 uV a pair), 0.45 uA each: 3.8 nA/um, between
* gm/ID 25 (0.51 nA/um) and 22 (11 nA/um) at L 20 um, VDS 0.3 V, tt (nfet_01v8 table): gm/ID ~23,
* weak inversion so that VGS is small: the input CM is VBE (0.85 .. 0.45 V).
* M3, M4: two series W 12 L 20, 0.45 uA: 19 nA/um on L 40, i.e. 38 nA/um at L 20: gm/ID ~11 at
* VDS 0.5 V, tt (pfet_01v8 table, 43 nA/um at gm/ID 11); at ss_cold gm/ID 13 needs VSG 1.29 V
* (same table), which leaves D at 0.31 V over the tail at 0.22 V (op).
XMT  T   VBF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1  D   A   T   VSS sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2  X2  B   T   VSS sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM3a n3a D VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3b D D n3a VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4a n4a D VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4b X2 D n4a VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* stage 2: PMOS common source into a fixed NMOS sink, drives G. M5 = W 24 L 20, twice the W/L of a
* load stack at four times its current (2.0 uA, M6 = 8 x MNF), so X2 balances at D: gm/ID ~11 as M3.
* M6: gm/ID 15 at L 4 um, VDS 0.3 V, tt (nfet_01v8 table): 0.44 uA/um -> W 8 um; it stays
* saturated with G down to 0.2 V (ss_cold).
XM5  GA  X2 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6  GA  VB6 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M6 is enabled only once the start-up has let go (XS low): while the core is off nothing in
* the amplifier pulls G down, so the start-up alone leaves the zero state
XM6E VB6 XSB VBF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6D VB6 XS  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP XSB XS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN XSB XS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller compensation with a nulling resistor: Cc 11.9 pF (77 x 77 um MIM), Rz 114 kohm
* (res_high_po w 1 l 350). Loop gain by injection at M2's gate (scratch ac runs, 3 corners at
* -40 and 105 C and tt 27 C): 59 .. 72 dB, unity gain 18 .. 67 kHz, phase margin 69 .. 76 deg.
XRZ  GA nc VSS sky130_fd_pr__res_high_po w=1 l=350
XCC  nc X2 sky130_fd_pr__cap_mim_m3_1 w=77 l=77
* gate-line tap: poly from the amplifier output to the mirror gates (ptat_loop opens it)
XRG  GA G sky130_fd_pr__res_generic_po w=1 l=1

* ---- start-up: VBN senses the core current (PB into MNB, W 1 L 4)
* While XS is high: MS1 (W 0.5 L 20, about 1 .. 2 uA) pulls G down through MSG, and MSX, MSY tie
* X2 and D to G, so M3 .. M5 act as diodes at G (the amplifier starts from its balance point).
* When the core conducts, MSD (8 x MNB) pulls XS low; MSH1-MSH2 add hysteresis; XSB then enables
* M6. After release the switches have VGS = 0: leakage into G about 0.015 nA at 105 C (ptat_start).
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XS pull-up: four pfet W 0.42 L 20 in series with VSG = VDD, 0.13 uA at tt (op)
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
