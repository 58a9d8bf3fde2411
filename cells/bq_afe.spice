* bq_afe: the analog front end of bisque-sense, from the PTAT core to the bit stream.
*
*   bq_ptat --IPTAT (1 uA)--> bq_dac --Idac = 2 (0.92 + 0.0025 TRIM) Iptat--> bq_s2d
*   bq_s2d --VINP/VINN (4 (RL/R1) g dVBE, 0.50 V at 27 C)--> bq_sdm --BS-->
*   CLK --> bq_clkgen --> P1 P2 P1D P2D (and bars) CHOP CHOPB CMPCLK --> bq_sdm
*
* .include'd by the benches (a level above the leaf cells); it needs bq_sdm.spice.
* Ports: VDD VSS CLK VREFP VREFN EN CHOP_EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LOOP_RST BS
*   CLK: 500 kHz, 1.8 V logic; VREFP/VREFN: the bench's reference (0.85 V differential);
*   EN: clocks on; CHOP_EN: chopping on (a test mode: off for the offset report);
*   TRIM5..0: gain code, 1.8 V logic; LOOP_RST: loop reset, active high; BS: bit stream.
.subckt bq_afe VDD VSS CLK VREFP VREFN EN CHOP_EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ LOOP_RST BS
xptat VDD VSS IPTAT IB1 IB2 IBAUX bq_ptat
xdac VDD VSS IPTAT IDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bq_dac
xs2d VDD VSS IDAC VINP VINN IBAUX bq_s2d
xclk VDD VSS CLK EN CHOP_EN P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK bq_clkgen
xsdm VDD VSS VINP VINN VREFP VREFN VCM P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK
+ IB1 IB2 LOOP_RST BS bq_sdm
.ends bq_afe
