* bq_sdm: second-order switched-capacitor sigma-delta modulator (Boser-Wooley, both
* integrators delaying), fully differential, single-bit, unipolar reference into
* integrator 1 and bipolar into integrator 2.
*
*   x1 += a1 (Vin - b Vref)              a1 = Cs1/Cf1 = Cr1/Cf1 = 200/800 = 0.25
*   x2 += a2 x1 - (Cr2/Cf2) (2b - 1) Vref  a2 = Cs2/Cf2 = 100/200 = 0.5, Cr2/Cf2 = 25/200
*   b   = (x2 > 0), decided on the rising edge of P1 (CMPCLK), used on P2
* The architecture writes integrator 2's feedback as b2 (b - 1/2) Vref with b2 = 0.25 and
* Cr2 = 50 fF; here Cr2 takes the whole +-Vref (a swap of VREFP and VREFN), so 25 fF gives
* the same +-Vref/8 step: b2 (2b - 1) Vref / 2 with Cr2/Cf2 = 0.125. Swings of the ideal
* loop with these steps (difference equations, mu 0.42 .. 0.80): x1 -0.19 .. +0.26 V,
* x2 -0.14 .. +0.17 V differential.
*
* Phases: the sampling caps' top plates sit at VCM on P1 and on the summing nodes on P2
* (switches on the early phases P1, P2); the bottom plates take the input on P1D and are
* shorted together on P2D (bottom-plate sampling: the delayed phases open last). The
* reference caps of integrator 1 are shorted on P1D and, when b = 1, take VREFP/VREFN on
* P2D; those of integrator 2 take +Vref (b = 1) or -Vref (b = 0) on P2D. A shorted pair of
* bottom plates carries no common-mode charge, so the summing nodes keep the CM that the
* loop reset set.
* LOOP_RST (active high) ties the summing nodes to VCM and shorts each OTA's outputs to
* each other: the feedback caps hold no differential charge, the summing nodes start at
* VCM (their CM is kept by charge from then on) and the outputs' CM stays the CMFB's
* (VCMO = VCM). Two other resets failed (design-failure notes): outputs tied to VCM let an OTA
* pull the high-impedance divider to 0.1 V, and unity feedback left the CM at 0.57 V. It
* also presets the comparator's SR latch to b = 0 until the first P2 after it falls
* (design review R5). LOOP_RST must fall outside
* P2. The first integration after it uses b = 0; the first decision worth counting is the
* one on the P1 after that integration (x2 no longer 0).
*
* VCM: a res_high_po divider, 0.45 VDD (0.73 V at 1.62 V, 0.89 V at 1.98 V), 1.5 uA at
* 1.8 V, decoupled by 4 pF of MIM; it serves as VCMI and VCMO of both OTAs and as the
* single-to-differential stage's VCMS (port VCM). IBAUX (0.5 uA from the PTAT) ends in
* an NMOS diode: the first cut has no buffer for it to bias (listed in signoff/pending).
*
* Unit capacitor: cap_mim_m3_1 w = l = 3.385 um, C = 2 fF/um2 x (3.385 + 0.15)^2 = 25.0 fF
* (the kit's area model). Every unit is its own instance (one mismatch draw each).
* Switches: transmission gates of nfet_01v8_lvt (W 0.42, L 0.15) and pfet_01v8_lvt (W 0.42,
* L 0.35, the shortest with a model): the inputs sit from 0.37 V (VREFN) to 1.23 V (VREFP),
* where a standard-threshold gate at ss_cold (1.62 V) conducts on neither side
* (pfet_01v8 ss_cold table: |VGS| 1.33 V at gm/ID 10; nfet_01v8: 0.75 V at gm/ID 15).
* The largest on-resistance, about 60 kohm (the pfet_01v8_lvt alone at 1.23 V, ss_cold),
* with 200 fF gives 12 ns, well inside a 0.95 us phase.
*
* Ports: VDD VSS VINP VINN VREFP VREFN VCM  P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB
*        CMPCLK IB1 IB2 IBAUX LOOP_RST BS
*   VCM: output, the common-mode reference (to bq_s2d VCMS)
*   IB1, IB2, IBAUX: bias currents sourced into the block (OTA1 1 uA, OTA2 0.5 uA, 0.5 uA)
*   LOOP_RST: input, 1.8 V logic; BS: the bit stream (comparator Q), 1.8 V logic

* transmission gate: A-B closed while G = 1 (GB = 0)
.subckt bq_sdm_tg A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bq_sdm_tg

* static CMOS gates for the bit steering (min-size: they drive only switch gates)
.subckt bq_sdm_inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bq_sdm_inv
.subckt bq_sdm_nand2 A B Y VDD VSS
xn1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bq_sdm_nand2
.subckt bq_sdm_nor2 A B Y VDD VSS
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 Y A p1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends bq_sdm_nor2

* 60 kohm segment: res_high_po 0.35 um wide (319 ohm/sq), l 59.4 um (63.7 kohm at
* l 63.1 um in a tt op run of the kit's model, ends included)
.subckt bq_sdm_r60k A B SUB
xr A B SUB sky130_fd_pr__res_high_po_0p35 l=59.4
.ends bq_sdm_r60k

* unit capacitor arrays, top plate (c0) first; each unit its own instance
.subckt bq_sdm_c1 T B
xc1 T B sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
.ends bq_sdm_c1
.subckt bq_sdm_c4 T B
xc1 T B sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2 T B sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc3 T B sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc4 T B sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
.ends bq_sdm_c4
.subckt bq_sdm_c8 T B
xa T B bq_sdm_c4
xb T B bq_sdm_c4
.ends bq_sdm_c8
.subckt bq_sdm_c32 T B
xa T B bq_sdm_c8
xb T B bq_sdm_c8
xc T B bq_sdm_c8
xd T B bq_sdm_c8
.ends bq_sdm_c32

.subckt bq_sdm VDD VSS VINP VINN VREFP VREFN VCM P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB
+ CMPCLK IB1 IB2 IBAUX LOOP_RST BS

* --- common-mode reference: 0.45 VDD from 20 segments of 60 kohm (11 above, 9 below),
* 1.5 uA at 1.8 V; each segment its own instance
xrt1 VDD rt1 VSS bq_sdm_r60k
xrt2 rt1 rt2 VSS bq_sdm_r60k
xrt3 rt2 rt3 VSS bq_sdm_r60k
xrt4 rt3 rt4 VSS bq_sdm_r60k
xrt5 rt4 rt5 VSS bq_sdm_r60k
xrt6 rt5 rt6 VSS bq_sdm_r60k
xrt7 rt6 rt7 VSS bq_sdm_r60k
xrt8 rt7 rt8 VSS bq_sdm_r60k
xrt9 rt8 rt9 VSS bq_sdm_r60k
xrt10 rt9 rt10 VSS bq_sdm_r60k
xrt11 rt10 VCM VSS bq_sdm_r60k
xrb1 VCM rb1 VSS bq_sdm_r60k
xrb2 rb1 rb2 VSS bq_sdm_r60k
xrb3 rb2 rb3 VSS bq_sdm_r60k
xrb4 rb3 rb4 VSS bq_sdm_r60k
xrb5 rb4 rb5 VSS bq_sdm_r60k
xrb6 rb5 rb6 VSS bq_sdm_r60k
xrb7 rb6 rb7 VSS bq_sdm_r60k
xrb8 rb7 rb8 VSS bq_sdm_r60k
xrb9 rb8 VSS VSS bq_sdm_r60k
* decoupling: 160 units = 4 pF; the SC network's CM charge per phase is a few fC
xcv1 VCM VSS bq_sdm_c32
xcv2 VCM VSS bq_sdm_c32
xcv3 VCM VSS bq_sdm_c32
xcv4 VCM VSS bq_sdm_c32
xcv5 VCM VSS bq_sdm_c32
* IBAUX: into a diode (nfet_01v8 L 2, W 2: about 0.1 uA/um at VGS 0.75 V)
xmaux IBAUX IBAUX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- bit steering: B = BS, BB = not BS; REF1 = P2D & B; SH1 = P1D | (P2D & BB)
*     REFP2 = P2D & B (+Vref into integrator 2), REFN2 = P2D & BB (-Vref)
xib BS BB VDD VSS bq_sdm_inv
xn_r1 P2D BS r1b VDD VSS bq_sdm_nand2
xi_r1 r1b REF1 VDD VSS bq_sdm_inv
xn_r0 P2D BB REF0B VDD VSS bq_sdm_nand2
xi_r0 REF0B REF0 VDD VSS bq_sdm_inv
* SH1 = not(P1DB & REF0B)
xn_sh P1DB REF0B SH1 VDD VSS bq_sdm_nand2
xi_sh SH1 SH1B VDD VSS bq_sdm_inv
xi_r1b REF1 REF1B VDD VSS bq_sdm_inv
xi_rst LOOP_RST RSTB VDD VSS bq_sdm_inv

* --- integrator 1: OTA1 (chopped inside the cell)
* top plates T1P/T1N carry Cs1 and Cr1; the p-side caps feed the summing node S1N, whose
* feedback cap goes to X1P (a non-inverting delaying integrator)
xcs1p T1P B1P bq_sdm_c8
xcs1n T1N B1N bq_sdm_c8
xcr1p T1P R1P bq_sdm_c8
xcr1n T1N R1N bq_sdm_c8
xcf1p S1N X1P bq_sdm_c32
xcf1n S1P X1N bq_sdm_c32
xs1a T1P VCM P1 P1B VDD VSS bq_sdm_tg
xs1b T1N VCM P1 P1B VDD VSS bq_sdm_tg
xs1c T1P S1N P2 P2B VDD VSS bq_sdm_tg
xs1d T1N S1P P2 P2B VDD VSS bq_sdm_tg
xs1e B1P VINP P1D P1DB VDD VSS bq_sdm_tg
xs1f B1N VINN P1D P1DB VDD VSS bq_sdm_tg
xs1g B1P B1N P2D P2DB VDD VSS bq_sdm_tg
xs1h R1P VREFP REF1 REF1B VDD VSS bq_sdm_tg
xs1i R1N VREFN REF1 REF1B VDD VSS bq_sdm_tg
xs1j R1P R1N SH1 SH1B VDD VSS bq_sdm_tg
xs1k S1P VCM LOOP_RST RSTB VDD VSS bq_sdm_tg
xs1l S1N VCM LOOP_RST RSTB VDD VSS bq_sdm_tg
xs1m X1P X1N LOOP_RST RSTB VDD VSS bq_sdm_tg
xota1 VDD VSS S1P S1N X1P X1N IB1 VCM P1 P2 P1B P2B CHOP CHOPB bq_ota1

* --- integrator 2: OTA2; Cs2 samples x1 on P1D, Cr2 takes +-Vref on P2D
xcs2p T2P B2P bq_sdm_c4
xcs2n T2N B2N bq_sdm_c4
xcr2p T2P R2P bq_sdm_c1
xcr2n T2N R2N bq_sdm_c1
xcf2p S2N X2P bq_sdm_c8
xcf2n S2P X2N bq_sdm_c8
xs2a T2P VCM P1 P1B VDD VSS bq_sdm_tg
xs2b T2N VCM P1 P1B VDD VSS bq_sdm_tg
xs2c T2P S2N P2 P2B VDD VSS bq_sdm_tg
xs2d T2N S2P P2 P2B VDD VSS bq_sdm_tg
xs2e B2P X1P P1D P1DB VDD VSS bq_sdm_tg
xs2f B2N X1N P1D P1DB VDD VSS bq_sdm_tg
xs2g B2P B2N P2D P2DB VDD VSS bq_sdm_tg
xs2h R2P VREFP REF1 REF1B VDD VSS bq_sdm_tg
xs2i R2N VREFN REF1 REF1B VDD VSS bq_sdm_tg
xs2j R2P VREFN REF0 REF0B VDD VSS bq_sdm_tg
xs2k R2N VREFP REF0 REF0B VDD VSS bq_sdm_tg
xs2l R2P R2N P1D P1DB VDD VSS bq_sdm_tg
xs2m S2P VCM LOOP_RST RSTB VDD VSS bq_sdm_tg
xs2n S2N VCM LOOP_RST RSTB VDD VSS bq_sdm_tg
xs2o X2P X2N LOOP_RST RSTB VDD VSS bq_sdm_tg
xota2 VDD VSS S2P S2N X2P X2N IB2 VCM P1 P2 P1B P2B bq_ota2

* --- comparator preset: RSTX is set by LOOP_RST and cleared by the first P2 after it, so
* the latch holds b = 0 through the P1 in which the comparator sees x2 = 0 (just after the
* reset) and the first integration uses b = 0; NOR latch, R = P2 & !LOOP_RST
xnr_r P2B LOOP_RST RCLR VDD VSS bq_sdm_nor2
xnr_q RCLR RSTXB RSTX VDD VSS bq_sdm_nor2
xnr_qb LOOP_RST RSTX RSTXB VDD VSS bq_sdm_nor2

* --- quantiser: StrongARM + SR latch, fires on CMPCLK rising (start of P1)
xcmp VDD VSS X2P X2N CMPCLK RSTX BS BSB bq_cmp
.ends bq_sdm
