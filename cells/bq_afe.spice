* bq_afe: analog front end, PTAT core to bit stream (a level above the leaf cells)
.subckt bq_afe VDD VSS CLK VREFP VREFN EN CHOP_EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ LOOP_RST BS
* PTAT, gain trim, single to differential
xptat VDD VSS IPTAT IB1 IB2 IBAUX bq_ptat
xdac VDD VSS IPTAT IDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bq_dac
xs2d VDD VSS IDAC VINP VINN IBAUX bq_s2d
* clocks
xclk VDD VSS CLK EN CHOP_EN P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK bq_clkgen
* modulator
xsdm VDD VSS VINP VINN VREFP VREFN VCM P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK
+ IB1 IB2 LOOP_RST BS bq_sdm
.ends bq_afe
