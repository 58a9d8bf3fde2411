* probe draft (to be replaced)
.subckt bq_clkgen VDD VSS CLK EN CHOP_EN P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK
xi CLK VSS VSS VDD VDD P1 sky130_fd_sc_hd__inv_1
.ends
