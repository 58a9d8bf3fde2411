* bq_clkgen: two-phase non-overlapping clock of sky130_fd_sc_hd cells, 500 kHz
.subckt bq_clkgen VDD VSS CLK EN CHOP_EN P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK

* input inverters
xick CLK VSS VSS VDD VDD ckb sky130_fd_sc_hd__inv_1
xien EN  VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1

* phase gates: clock, EN, other D phase off
* gap, 518 fF: nor3_1 rise 11.8 ns/pF at ff_100C_1v95, 6.1 ns
xg1 ckb enb P2D VSS VSS VDD VDD d1 sky130_fd_sc_hd__nor3_1
xc1 d1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xg2 CLK enb P1D VSS VSS VDD VDD d2 sky130_fd_sc_hd__nor3_1
xc2 d2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* sharpening pairs: the gap ramp drives one inv_1 input only
xs1a  d1   VSS VSS VDD VDD s1a  sky130_fd_sc_hd__inv_1
xs1b  s1a  VSS VSS VDD VDD s1b  sky130_fd_sc_hd__inv_1
xs2a  d2   VSS VSS VDD VDD s2a  sky130_fd_sc_hd__inv_1
xs2b  s2a  VSS VSS VDD VDD s2b  sky130_fd_sc_hd__inv_1

* phase chains: B, phase, DB, D in order
* 100 fF a stage: inv_1 rise 3.9 ns/pF at ff_100C_1v95; D lag two stages
xp1b  s1b  VSS VSS VDD VDD P1B  sky130_fd_sc_hd__inv_1
xp1   P1B  VSS VSS VDD VDD P1   sky130_fd_sc_hd__inv_1
xp1db P1   VSS VSS VDD VDD P1DB sky130_fd_sc_hd__inv_1
xp1d  P1DB VSS VSS VDD VDD P1D  sky130_fd_sc_hd__inv_1
xp2b  s2b  VSS VSS VDD VDD P2B  sky130_fd_sc_hd__inv_1
xp2   P2B  VSS VSS VDD VDD P2   sky130_fd_sc_hd__inv_1
xp2db P2   VSS VSS VDD VDD P2DB sky130_fd_sc_hd__inv_1
xp2d  P2DB VSS VSS VDD VDD P2D  sky130_fd_sc_hd__inv_1
* comparator clock, with P1
xcmp  P1B  VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__inv_1

* chopper: divide by 2
* robust: dynamic master has one solution; slave state slews in 2 ns, no one-step flip
* window: CLK and EN high, P2D low
xw ckb enb P2D VSS VSS VDD VDD win sky130_fd_sc_hd__nor3_1
* master: dynamic, driven during P2
xm nb P2 VSS VSS VDD VDD m sky130_fd_sc_hd__einvp_1
* 50 fF: holds m through the window
xcm m VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
* slave: mux latch, loads m in the window
xs nb m win VSS VSS VDD VDD s sky130_fd_sc_hd__mux2i_1
* 200 fF: mux2i_1 rise 10.1 ns/pF at ff_n40C_1v95, 2 ns
xcs s VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* outputs; CHOP_EN low holds CHOP low
xy s CHOP_EN VSS VSS VDD VDD nb sky130_fd_sc_hd__nand2_1
xa nb VSS VSS VDD VDD na sky130_fd_sc_hd__inv_1
* break before make: CHOP and CHOPB never high together (both high floats OTA1's folding nodes)
xo nb CHOPB VSS VSS VDD VDD CHOP sky130_fd_sc_hd__nor2_1
xob na CHOP VSS VSS VDD VDD CHOPB sky130_fd_sc_hd__nor2_1
.ends bq_clkgen
