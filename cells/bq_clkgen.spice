* bq_clkgen: two-phase non-overlapping clock generator of sky130_fd_sc_hd cells (the kit's
* SPICE views, which signoff supplies for every sky130_fd_sc_hd__* instance of a listed cell).
*
* Ports: VDD VSS CLK EN CHOP_EN P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK
*   CLK       500 kHz input clock (bench: 50 ohm, 2 ns edges, 2 pF); P1 follows its high half
*   EN        high: run; low: every phase low (switches open), CMPCLK low, delay line stopped
*   CHOP_EN   high: CHOP toggles once a clock; low: CHOP = 0, CHOPB = 1 (flop held in reset)
*   P1, P2    sample and integrate phases, non-overlapping; P1B, P2B their complements
*   P1D, P2D  the same phases with a delayed falling edge (bottom-plate switches), P1DB, P2DB
*   CHOP, CHOPB  chopper state, changes in the gap before P1 rises (after P2D has fallen)
*   CMPCLK    comparator clock, high during P1 (bq_cmp fires on its rising edge)
*
* Timing. One delay line of clkdlybuf4s50_1 cells carries CK (CLK gated by EN) to three taps:
*   ckd1 = CK delayed by 5 cells (T1), ckd2 by 15 cells, ckd by 33 cells (T).
*   P1  = CK  . ckd  . EN . P2DB      rises T after CK rises,  falls as CK falls
*   P1D = ckd1. ckd  . EN . P2DB      rises with P1,           falls T1 after CK falls
*   P2  = !CK . !ckd . EN . P1DB      rises T after CK falls,  falls as CK rises
*   P2D = !ckd1 . !ckd . EN . P1DB    rises with P2,           falls T1 after CK rises
* so the D phases lag by T1 and the gap between a D phase falling and the other phase rising
* is T - T1 (28 cells). The P1DB / P2DB terms take the buffered, loaded outputs back into
* the other phase's gate: a phase cannot rise while the other D phase is still high, whatever
* the load. The divide-by-2 flop is clocked at ckd2, 10 cells after P2D falls and 18 cells
* before P1 rises, so CHOP changes while neither phase is high.
* Cell counts from sizing/tables/delays_clkgen.csv (sizing/delays.py): clkdlybuf4s50_1 is
* the cell of least current per ns of delay among the kit's delay cells (about 45 nA per ns
* at 500 kHz, tt); its fastest edge is the falling one at ff_hot -40 C (about 0.22 ns a
* cell), which sets the least gap: 28 cells, 5.3 ns there (row clk_nonoverlap: 5 ns; 26
* cells gave 4.96 ns at ff_hot, -40 C), about 9 ns at tt. Table figures for these 33
* cells (gap_p1off_p2on_ns, the smaller of the two gaps, on falling line edges): 5.42 ns
* at ff_hot -40 C, 8.03 ns at tt 27 C, 12.4 .. 13.0 ns at ss_cold; the bench gives 5.40,
* 8.00 and 12.4 .. 13.0 ns. The gap after P2 (rising line edges) is about 1.2 ns longer.
*   lag: 5 cells, about 1.1 ns at the fastest point (p1d_lag_ns 1.10, ff_hot -40 C), enough
*   for the top-plate switch to open (its gate edge is under 1 ns into 100 fF from an inv_2).
* CHOP changes 4.6 ns (ff_hot -40 C) .. 11.3 ns (ss_cold -40 C) before P1 rises
* (chop_to_p1_ns); the generator draws 1.44 uA at tt (clkgen_ua; bench iavg_ua 1.45).
* The line was 80 cells long in the first cut (14 ns of gap at the fastest point): every
* edge runs through the line, and a whole-circuit conversion took over an hour to simulate
* (design-failure notes); 33 cells keep the row's 5 ns.
* dlygate4sd3_1 was not used: at ss, -40 C its model draws about 18 nA a cell at rest.
* Drivers: each phase drives about 100 fF of switch gates: inv_2 (one stage after the gate)
* for the phase, buf_2 (two stages) for its complement, about 0.1 ns of skew between them.
* Power-up: the divider has no reset beyond CHOP_EN; either state of the flop is a valid
* chopper state (the two OTA1 chopper states are symmetric), so its power-up state does not
* matter. Everything else is combinational on CK and the delay line.

.subckt bq_clkgen VDD VSS CLK EN CHOP_EN P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK

* input: CLK gated by EN (the line stops when disabled), then the true clock
xin  CLK EN VSS VSS VDD VDD ckb sky130_fd_sc_hd__nand2_1
xck  ckb VSS VSS VDD VDD ck sky130_fd_sc_hd__clkinv_1

* delay line: lag section (T1, 5 cells)
xda1 ck VSS VSS VDD VDD a1 sky130_fd_sc_hd__clkdlybuf4s50_1
xda2 a1 VSS VSS VDD VDD a2 sky130_fd_sc_hd__clkdlybuf4s50_1
xda3 a2 VSS VSS VDD VDD a3 sky130_fd_sc_hd__clkdlybuf4s50_1
xda4 a3 VSS VSS VDD VDD a4 sky130_fd_sc_hd__clkdlybuf4s50_1
xda5 a4 VSS VSS VDD VDD ckd1 sky130_fd_sc_hd__clkdlybuf4s50_1
* gap section up to the flop tap (10 cells)
xdb1 ckd1 VSS VSS VDD VDD b1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb2 b1 VSS VSS VDD VDD b2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb3 b2 VSS VSS VDD VDD b3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb4 b3 VSS VSS VDD VDD b4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb5 b4 VSS VSS VDD VDD b5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb6 b5 VSS VSS VDD VDD b6 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb7 b6 VSS VSS VDD VDD b7 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb8 b7 VSS VSS VDD VDD b8 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb9 b8 VSS VSS VDD VDD b9 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb10 b9 VSS VSS VDD VDD ckd2 sky130_fd_sc_hd__clkdlybuf4s50_1
* rest of the gap (18 cells)
xdc1 ckd2 VSS VSS VDD VDD c1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc2 c1 VSS VSS VDD VDD c2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc3 c2 VSS VSS VDD VDD c3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc4 c3 VSS VSS VDD VDD c4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc5 c4 VSS VSS VDD VDD c5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc6 c5 VSS VSS VDD VDD c6 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc7 c6 VSS VSS VDD VDD c7 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc8 c7 VSS VSS VDD VDD c8 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc9 c8 VSS VSS VDD VDD c9 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc10 c9 VSS VSS VDD VDD c10 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc11 c10 VSS VSS VDD VDD c11 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc12 c11 VSS VSS VDD VDD c12 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc13 c12 VSS VSS VDD VDD c13 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc14 c13 VSS VSS VDD VDD c14 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc15 c14 VSS VSS VDD VDD c15 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc16 c15 VSS VSS VDD VDD c16 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc17 c16 VSS VSS VDD VDD c17 sky130_fd_sc_hd__clkdlybuf4s50_1
xdc18 c17 VSS VSS VDD VDD ckd sky130_fd_sc_hd__clkdlybuf4s50_1

* inverted taps for the P2 side
xickd1 ckd1 VSS VSS VDD VDD ckd1b sky130_fd_sc_hd__clkinv_1
xickd  ckd  VSS VSS VDD VDD ckdb sky130_fd_sc_hd__clkinv_1

* phase gates (outputs are the complements, active low)
xg1  ck   ckd  EN P2DB VSS VSS VDD VDD n1b  sky130_fd_sc_hd__nand4_1
xg1d ckd1 ckd  EN P2DB VSS VSS VDD VDD n1db sky130_fd_sc_hd__nand4_1
xg2  ckb  ckdb EN P1DB VSS VSS VDD VDD n2b  sky130_fd_sc_hd__nand4_1
xg2d ckd1b ckdb EN P1DB VSS VSS VDD VDD n2db sky130_fd_sc_hd__nand4_1

* phase drivers: about 100 fF each
xo1   n1b  VSS VSS VDD VDD P1   sky130_fd_sc_hd__inv_2
xo1b  n1b  VSS VSS VDD VDD P1B  sky130_fd_sc_hd__buf_2
xo1d  n1db VSS VSS VDD VDD P1D  sky130_fd_sc_hd__inv_2
xo1db n1db VSS VSS VDD VDD P1DB sky130_fd_sc_hd__buf_2
xo2   n2b  VSS VSS VDD VDD P2   sky130_fd_sc_hd__inv_2
xo2b  n2b  VSS VSS VDD VDD P2B  sky130_fd_sc_hd__buf_2
xo2d  n2db VSS VSS VDD VDD P2D  sky130_fd_sc_hd__inv_2
xo2db n2db VSS VSS VDD VDD P2DB sky130_fd_sc_hd__buf_2
* comparator clock: its own inverter from the P1 gate (a few comparator gates)
xocmp n1b  VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__inv_1

* chopper: divide-by-2 flop clocked at ckd2, held at Q = 0 while CHOP_EN is low
xff  ckd2 qn CHOP_EN VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1
xqn  q  VSS VSS VDD VDD qn    sky130_fd_sc_hd__clkinv_1
xoc  qn VSS VSS VDD VDD CHOP  sky130_fd_sc_hd__inv_2
xocb q  VSS VSS VDD VDD CHOPB sky130_fd_sc_hd__inv_2
.ends bq_clkgen
