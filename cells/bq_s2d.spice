* bq_s2d: single-to-differential stage, VINP - VINN = 2 Idac RL, RL = 10 x 9 kohm
.subckt bq_s2d VDD VSS IIN VINP VINN VCMS

* pfet mirror: three series L 20 devices a branch, m fingers of W 18, 1 uA a finger
* 0.17 uA/um on L 60: gm/ID 6, VSG 1.42 V, tt table; 2160 um2 a branch for the offset
* self-cascodes, gates at GS: pfet L 2, 0.02 uA/um, VSG 0.97 V, tt table: VSD 0.4 V below
* input, 2 uA
XMP0x mp01 GS VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=20 m=2 mult=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMP0y mp02 GS mp01 VDD sky130_fd_pr__pfet_01v8 w=18 l=20 m=2 mult=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMP0z p0 GS mp02 VDD sky130_fd_pr__pfet_01v8 w=18 l=20 m=2 mult=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMP0C IIN GS p0 VDD sky130_fd_pr__pfet_01v8 w=50 l=1 m=4 mult=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
* +Idac into VINP
XMPAx mpa1 GS VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=20 m=2 mult=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPAy mpa2 GS mpa1 VDD sky130_fd_pr__pfet_01v8 w=18 l=20 m=2 mult=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPAz pa GS mpa2 VDD sky130_fd_pr__pfet_01v8 w=18 l=20 m=2 mult=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPAC VINP GS pa VDD sky130_fd_pr__pfet_01v8 w=50 l=1 m=4 mult=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Idac/2 into the nfet diode
XMPQx mpq1 GS VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPQy mpq2 GS mpq1 VDD sky130_fd_pr__pfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPQz pq GS mpq2 VDD sky130_fd_pr__pfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPQC VBS GS pq VDD sky130_fd_pr__pfet_01v8 w=50 l=1 m=2 mult=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

* GS follower from IIN; sink a copy of IBAUX
* W 4 L 2 at 0.5 uA: gm/ID ~20, L 2, tt table
XMNF  VDD IIN GS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFNS  GS vcd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loop pole: gm(M0) / CIN; RCN zero near the GS pole
XRCN IIN ncin VSS sky130_fd_pr__res_high_po w=1 l=600
XCIN ncin VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* nfet mirror: three series L 20 devices a branch, m fingers of W 24, 1 uA a finger
* 0.125 uA/um on L 60: gm/ID 13, VGS 0.66 V, tt table; 1440 um2 a finger for the offset
* self-cascodes, gates at VBS: lvt L 2, 0.125 uA/um, VGS 0.45 V, tt table: VDS 0.2 V below
XMNDx mnd1 VBS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNDy mnd2 VBS mnd1 VSS sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNDz nd1 VBS mnd2 VSS sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNDC VBS VBS nd1 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* -Idac from VINN
XMNAx mna1 VBS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=20 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNAy mna2 VBS mna1 VSS sky130_fd_pr__nfet_01v8 w=24 l=20 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNAz na1 VBS mna2 VSS sky130_fd_pr__nfet_01v8 w=24 l=20 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNAC VINN VBS na1 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* VCMS: IBAUX (0.5 uA PTAT, into port VCMS) through R into a diode, about 0.72 V, falling 0.8 mV/K
* diode W 4 L 4 at 0.5 uA: 0.12 uA/um, VGS 0.55 V, L 4, tt table (FNS copies it)
XRCM VCMS vcd VSS sky130_fd_pr__res_high_po w=1 l=770
XNCM  vcd vcd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RL: 10 segments a side, the res_high_po segment of R1 (RL/R1 = 10/12)
XRPa VINP rp1 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPb rp1 rp2 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPc rp2 rp3 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPd rp3 rp4 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPe rp4 rp5 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPf rp5 rp6 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPg rp6 rp7 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPh rp7 rp8 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPi rp8 rp9 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRPj rp9 VCMS VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNa VCMS rn1 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNb rn1 rn2 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNc rn2 rn3 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNd rn3 rn4 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNe rn4 rn5 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNf rn5 rn6 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNg rn6 rn7 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNh rn7 rn8 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNi rn8 rn9 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XRNj rn9 VINN VSS sky130_fd_pr__res_high_po w=1 l=26.5

* hold caps: 4 x 1.25 pF a side, 5 pF = 25 Cs1
XCPa VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPb VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPc VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPd VINP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNa VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNb VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNc VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNd VINN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends bq_s2d
