* bq_clkgen: two-phase non-overlapping clock of sky130_fd_sc_hd cells, 500 kHz
.subckt bq_clkgen VDD VSS CLK EN CHOP_EN P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK

* input gate: EN stops the line
xin  CLK EN VSS VSS VDD VDD ckb sky130_fd_sc_hd__nand2_1
xck  ckb VSS VSS VDD VDD ck sky130_fd_sc_hd__clkinv_1

* delay line: five stages, each a delay cell into MIM
* lag T1, 200 fF: 1.07 ns at ff_hot -40 C (delays_clkgen.csv p1d_lag_ns)
xs0 ck   VSS VSS VDD VDD ckd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xc0 ckd1 VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* gap, 350 fF a stage: stage_fall_ns 1.61 at ff_hot -40 C, 4 stages give 5.65 ns
xs1 ckd1 VSS VSS VDD VDD ckd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xc1 ckd2 VSS sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xs2 ckd2 VSS VSS VDD VDD g2 sky130_fd_sc_hd__clkdlybuf4s50_1
xc2 g2   VSS sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xs3 g2   VSS VSS VDD VDD g3 sky130_fd_sc_hd__clkdlybuf4s50_1
xc3 g3   VSS sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xs4 g3   VSS VSS VDD VDD ckd sky130_fd_sc_hd__clkdlybuf4s50_1
xc4 ckd  VSS sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08

* inverted taps
xickd1 ckd1 VSS VSS VDD VDD ckd1b sky130_fd_sc_hd__clkinv_1
xickd  ckd  VSS VSS VDD VDD ckdb sky130_fd_sc_hd__clkinv_1

* phase gates, active low; P1DB, P2DB interlock
xg1  ck    ckd  EN P2DB VSS VSS VDD VDD n1b  sky130_fd_sc_hd__nand4_1
xg1d ckd1  ckd  EN P2DB VSS VSS VDD VDD n1db sky130_fd_sc_hd__nand4_1
xg2  ckb   ckdb EN P1DB VSS VSS VDD VDD n2b  sky130_fd_sc_hd__nand4_1
xg2d ckd1b ckdb EN P1DB VSS VSS VDD VDD n2db sky130_fd_sc_hd__nand4_1

* phase drivers, 100 fF of switch gates each
xo1   n1b  VSS VSS VDD VDD P1   sky130_fd_sc_hd__inv_2
xo1b  n1b  VSS VSS VDD VDD P1B  sky130_fd_sc_hd__buf_2
xo1d  n1db VSS VSS VDD VDD P1D  sky130_fd_sc_hd__inv_2
xo1db n1db VSS VSS VDD VDD P1DB sky130_fd_sc_hd__buf_2
xo2   n2b  VSS VSS VDD VDD P2   sky130_fd_sc_hd__inv_2
xo2b  n2b  VSS VSS VDD VDD P2B  sky130_fd_sc_hd__buf_2
xo2d  n2db VSS VSS VDD VDD P2D  sky130_fd_sc_hd__inv_2
xo2db n2db VSS VSS VDD VDD P2DB sky130_fd_sc_hd__buf_2
* comparator clock, a few gates
xocmp n1b  VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__inv_1

* chopper: divide by 2 of two latches open in disjoint windows (no race)
* master: open during P2, takes the next state
xlm  qn P2 VSS VSS VDD VDD m sky130_fd_sc_hd__dlxtp_1
* slave: open from ckd2 to ckd, in the gap before P1; reset by CHOP_EN low
xaw  ckd2 ckdb VSS VSS VDD VDD win sky130_fd_sc_hd__and2_1
xls  m win CHOP_EN VSS VSS VDD VDD q sky130_fd_sc_hd__dlrtp_1
xqn  q  VSS VSS VDD VDD qn    sky130_fd_sc_hd__clkinv_1
xoc  qn VSS VSS VDD VDD CHOP  sky130_fd_sc_hd__inv_2
xocb q  VSS VSS VDD VDD CHOPB sky130_fd_sc_hd__inv_2
.ends bq_clkgen
