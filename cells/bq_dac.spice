* bq_dac: 6-bit PTAT gain-trim current DAC, Idac = 2 (0.92 + 0.0025 TRIM) IIN
.subckt bq_dac VDD VSS IIN IOUT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* main mirror: one instance a branch, m fingers of W 0.45 L 20, 40 nA a finger
* MD: 89 nA/um, gm/ID 14, VGS 0.65 V, L 20, tt table
XMD nd  IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 m=25 mult=25 ad=0.13 as=0.13 pd=1.48 ps=1.48
* MF: 46/25 = 1.84
XMF no  IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 m=46 mult=46 ad=0.13 as=0.13 pd=1.48 ps=1.48
* MT: 200 nA, the low bits' reference
XMT nt  IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 m=5 mult=5 ad=0.13 as=0.13 pd=1.48 ps=1.48

* cascodes of MD and MF, gates at VB: their drains at 0.4 V
* MCI: 16 nA/um, VGS 0.40 V, lvt L 2, tt table; MCO: 1.84 uA
XMCI IIN vb nd  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO IOUT vb no VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes of MT and the bits, gates at IIN (as MTDC), so VB cannot hold a zero state
* MCB: output, 0 .. 315 nA; MCD: dump
XMCB IOUT IIN nb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCD VDD IIN nx  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCT gp  IIN nt  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VB: a copy of the fold current into MB
* MB: 0.44 uA/um, VGS 0.80 V, L 20, tt table
XMPB  vb  gp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB   vb  vb VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.13 as=0.13 pd=1.48 ps=1.48

* fold: MT's 200 nA into the low-bit diode
* MPT, MPS: 10 nA/um, VSG 1.08 V, L 20, tt table
* MPTC, MPSC: self-cascodes, lvt L 2, 20 nA/um, VSG 0.43 V, tt table
XMPT  pt1 gp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPTC gp  gp pt1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPS  ps1 gp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPSC gd  gp ps1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* low bits: unit W 16 L 20 (320 um2, 5 nA), one instance a bit
* 0.3 nA/um: gm/ID 25, VGS 0.38 V, L 20, tt table; area set by the carry DNL
XMTD  ns  gs VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 m=40 mult=40 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MTDC: as MCI; its drain GD takes the fold's 200 nA and drives the line through MBF
XMTDC gd  IIN ns VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate buffer of the low-bit line (beta helper): MBF drives the 63 + 40 unit gates (about
* 120 pF in weak inversion) from GD, so the line settles with the gm of MBF and MBS, not MTD's
* 5 uS (about 24 us at tt); MBS is the follower's diode load, so a rising line is pulled back
* as hard as it is pushed (no fixed sink: a class-A sink with an integrating GD limit-cycles)
* MBF: lvt L 1, W 16, carries MBS's current: 3.7 uA at tt, 0.23 uA/um, gm/ID 21, VGS 0.47 V,
*   L 1, tt table; GD = GS + VGS: MPSC keeps 74 mV at ss, 1.62 V, -40 C (operating point of
*   dac_line's deck, 2026-12-25; dac_gain_err 0.108 % there)
XMBF VDD gd gs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MBS: lvt L 2 diode at GS: 24 nA/um at VGS 0.38 V (tt table), 31 at ss_cold, 20 at ff_hot;
*   W 160: 3.7 uA at tt, 6.6 uA at ss_cold, 2.1 uA at ff_hot, 105 C (operating points of
*   dac_line's deck; GS follows the fold); its gm with
*   MBF's sets the line's pole, which the loop's margin at 105 C needs (below)
XMBS gs gs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CBZ: the loop's dominant pole at GD, 11 pF: gm(MTD)/2 / CBZ = 0.23 Mrad/s, under the line's
*   pole (gm(MBF) + gm(MBS)) / 120 pF, about 1.5 Mrad/s at tt; at 105 C the line's pole falls.
*   dac_line's pm_deg at ff_hot, 105 C: W 80 and 11 pF 39 deg, W 80 and 16 pF 58 deg (but the
*   input drifted 0.31 % over conv_ramp's conversion), W 120 and 11 pF 47 deg, W 160 and
*   11 pF 53 deg; 7.2 pF rang (+-0.1 %, 12 us period), 29 pF was slow (143 us);
*   design-failure notes, DAC start-up
XCBZ gd VSS sky130_fd_pr__cap_mim_m3_1 w=75 l=75
XB5 t5 gs VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 m=32 mult=32 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB4 t4 gs VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 m=16 mult=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB3 t3 gs VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB2 t2 gs VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB1 t1 gs VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB0 t0 gs VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* steering: bit k to the output cascode when TRIMk = 1, else to the dump
* W 1 L 0.5: a few kohm at VGS 1.2 V, under 1 mV at 160 nA
XSO5 nb TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD5 nx TB5   t5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSO4 nb TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD4 nx TB4   t4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSO3 nb TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD3 nx TB3   t3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSO2 nb TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 nx TB2   t2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSO1 nb TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1 nx TB1   t1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSO0 nb TRIM0 t0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD0 nx TB0   t0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM complements
XIP5 TB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5 TB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4 TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0 TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bq_dac
