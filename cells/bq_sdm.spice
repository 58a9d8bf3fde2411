* bq_sdm: second-order switched-capacitor sigma-delta modulator, single bit

* switch: lvt transmission gate, min size (60 kohm worst, ss_cold at VREFP)
.subckt bq_sdm_tg A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bq_sdm_tg

* bit-steering gates, min size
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

* unit capacitor arrays, top plate first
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
+ CMPCLK IB1 IB2 LOOP_RST BS

* VCM: 0.45 VDD divider, 1.5 uA; 11 : 9 of 60 kohm segments' length
xrt VDD VCM VSS sky130_fd_pr__res_high_po_0p35 l=653.4
xrb VCM VSS VSS sky130_fd_pr__res_high_po_0p35 l=534.6
* VCM decoupling: 4 pF, one MIM
xcv VCM VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* bit steering: REF1 = P2D & BS, REF0 = P2D & !BS, SH1 = P1D | REF0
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

* integrator 1: Cs1 = Cr1 = 200 fF, Cf1 = 800 fF, OTA1 chopped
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

* integrator 2: Cs2 = 100 fF, Cr2 = 25 fF, Cf2 = 200 fF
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

* comparator preset: set by LOOP_RST, cleared by the first P2 after it
xnr_r P2B LOOP_RST RCLR VDD VSS bq_sdm_nor2
xnr_q RCLR RSTXB RSTX VDD VSS bq_sdm_nor2
xnr_qb LOOP_RST RSTX RSTXB VDD VSS bq_sdm_nor2

* quantiser: fires on CMPCLK rising
xcmp VDD VSS X2P X2N CMPCLK RSTX BS BSB bq_cmp
.ends bq_sdm
