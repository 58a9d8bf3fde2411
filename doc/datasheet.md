# bisque-sense: temperature-to-digital macro, SKY130 — datasheet

bisque-sense reads the die temperature of a SKY130 (sky130A, 1.8 V devices) optical-link
transceiver, for the link firmware that retunes laser bias and corrects oscillator drift. A
PTAT current from a pnp_05v5 delta-VBE core (1 : 64) is scaled by a 6-bit gain-trim DAC and
turned into a differential voltage across res_high_po loads; a second-order switched-capacitor
sigma-delta modulator with a chopped first OTA converts it against a reference from the
board, and the conversion control (bq_ctrl) counts its ones over 256 or 4096 clocks of a
500 kHz clock. One production trim at one temperature sets the gain code; the firmware reads
the temperature from COUNT with one fixed polynomial.

Every figure below names its run: unless a line says otherwise, the clean-clone CI run, bash .ci/run, 2026-12-26 02:09 UTC, 8 cores, 51 min (commit 85f2bd3).

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 .. 1.98 V | one supply for the analog front end, the clock generator and bq_ctrl |
| CLK | in | 1.8 V logic | conversion clock, 500 kHz, 50 % duty; the modulator's phases and bq_ctrl run from it |
| VREFP, VREFN | in | analog | reference, VREFP - VREFN = 0.607 V about 0.8 V (through the board's 1 kohm and 5 pF a pin in the benches) |
| EN | in | logic | high: clock generator running; low holds every phase low |
| CHOP_EN | in | logic | high in use; low stops OTA1's chopper (a test mode for the offset report) |
| TRIM[5:0] | in | logic | gain code, 0 .. 63: gain 2 (0.92 + 0.0025 TRIM), 32 nominal; static during a conversion |
| RST_N | in | logic | asynchronous reset of bq_ctrl, active low, released through two flops |
| START | in | logic | starts a conversion; hold it until BUSY is high |
| MODE | in | logic | 0: 256 clocks, 1: 4096 clocks; set before START, hold until BUSY is high |
| COUNT[12:0] | out | logic | ones of the last conversion; valid while DONE is high |
| DONE | out | logic | rises with COUNT loaded; stays high until the next START is accepted |
| BUSY | out | logic | high from START's acceptance to DONE |
| BS | out | logic | the modulator's bit stream (test) |

## Timing (CLK = 500 kHz, counted in CLK periods T = 2 us)

| event | when | notes |
|---|---|---|
| START sampled | rising CLK edges | two-flop synchroniser, then a rising-edge detector |
| BUSY rises, DONE falls | 2 to 3 T after START rises | the host holds START until it sees BUSY high (a shorter START may be lost, design review R21) |
| settling wait | 32 T from acceptance | LOOP_RST held high: integrators cleared, comparator latch preset |
| loop released | falling CLK edge after the wait | outside P2; the P2 after it is the first integration |
| decisions counted | N rising edges, from the second after the release | N = 256 or 4096 |
| DONE rises, BUSY falls | N + 33 T after acceptance | COUNT loaded on the same edge |
| conversion time | 256: 0.58 ms; 4096: 8.26 ms | from START to DONE, with the synchroniser |
| after RST_N | DONE, BUSY low, COUNT 0, LOOP_RST high | the reset test of the Icarus bench (row ctrl_reset) |
| after power-up | first START at least 200 us after VDD is up | a START during the 10 us supply ramp converts a settled input at tt (conv_ramp: the input moves 0.05 % over the conversion, count_ramp met); the PTAT current settles to 0.1 % within 50 us at every corner with its loads (row ptat_settle); the input settles to 0.1 % 83 us after the ramp's start at tt, 27 C, 120 us at ss -40 C 1.62 V, 62.5 us at ff 105 C 1.98 V (ptat_start's deck: bq_ptat loaded by bq_dac at code 32 and bq_s2d, every node at zero, with VINP - VINN saved; ngspice, 2026-12-26 01:54 UTC), while bq_ctrl releases the loop about 75 us after a START given during the ramp; conv_ramp runs at tt only |

A START while BUSY is ignored; a START held high across DONE starts no second conversion
(it is taken on its rising edge). RST_N low in a conversion stops it at once.

## Conversion and trim

Conversion: set MODE, raise START, wait for BUSY, drop START, wait for DONE, read COUNT.
Temperature: T = f(COUNT / N), with f below.

Trim (once, at a die temperature T0 known to ±0.5 C, trim/bq_trim.py):
1. write TRIM = 32 and read one 4096-clock conversion;
2. target = 4096 mu_ideal(T0) + the residue centre (model/reading.json, design review R18);
3. code = round((g(32) target / count - 0.92) / 0.0025), g(c) = 0.92 + 0.0025 c; write it;
4. read again; if the count predicted at a neighbouring code is nearer the target, write it
   and read a third time, keeping the nearer of the two. Three reads, one step at most; a
   code outside 0 .. 63, a temperature outside -40 .. 105 C or a read that is not a count
   below 4096 stops the trim with nothing written.

## The reading function

T = f(mu) = c3 mu^3 + c2 mu^2 + c1 mu + c0 (T in C, mu = COUNT / N), the same polynomial for
every part (design review R19), fitted to the model's nominal part at tt (no mismatch) at code
32 and 1.8 V over -40 .. 105 C (model/fit_reading.py, `make reading`; model/reading.json,
2026-12-25 13:11 UTC, corner tt, 1.8 V); the fit's own largest error is 0.004 C.

| coefficient | value |
|---|---|
| c3 | -36.513962 |
| c2 | 48.363884 |
| c1 | 489.614962 |
| c0 | -274.601010 |

The trim's target uses the inverse, mu_ideal(T) = 5.7124e-10 T^3 + 8.3943e-08 T^2 + 1.961427e-03 T + 0.543640
(mu_ideal(27 C) = 0.596671), and the residue band of a reset 4096-clock conversion near it,
-0.407 .. 1.204 counts, centre 0.398 (design review R18).
With 256 clocks, use the same f with mu = COUNT / 256 (its quantisation is 2 C a count).

## Rows

Run: clean-clone CI run, bash .ci/run, 2026-12-26 02:09 UTC, 8 cores, 51 min (commit 85f2bd3). Values are the worst over the row's points.

| row | specification | limit | value | where | state | basis |
|---|---|---|---|---|---|---|
| ota1_dc_gain | OTA1 DC gain (differential, in its integrator) | ≥ 55 dB | 70.87 dB | ss_cold temp=105 | met | OTA1 extracted |
| ota1_pm_dm | OTA1 differential loop phase margin | ≥ 50 deg | 55.08 deg | ss_cold temp=-40 | met | OTA1 extracted |
| ota1_pm_cm | OTA1 common-mode (CMFB) loop phase margin | ≥ 50 deg | 94.47 deg | tt temp=-40 | met | OTA1 extracted |
| count256_error | \|count - 256 Vin/Vref\|, 256 clocks, whole circuit | ≤ 4 counts | 0.974 counts | ss_cold temp=-40 | met | transistors, OTA1 extracted, bq_ctrl in Icarus |
| count256_tt | \|count - 256 Vin/Vref\|, 256 clocks, whole circuit, at typical | ≤ 4 counts | 1.179 counts | tt | met | transistors, OTA1 extracted, bq_ctrl in Icarus |
| ota2_pm_dm | OTA2 differential loop phase margin | ≥ 45 deg | 74.83 deg | ss_cold temp=-40 | met | schematic |
| ota2_pm_cm | OTA2 common-mode (CMFB) loop phase margin | ≥ 45 deg | 91.08 deg | ff_hot temp=-40 | met | schematic |
| ptat_loop_pm | PTAT core amplifier loop phase margin | ≥ 45 deg | 52.37 deg | ff_hot temp=-40 | met | schematic |
| ptat_settle | PTAT generator start-up and settling after a 10 us supply ramp | ≤ 50 us | 44.89 us | ss_cold temp=105 | met | schematic |
| trim_residual | \|gain error\| at the trim temperature after trim | ≤ 0.2 % | 0.1174 % | tt sample 19 | met | model from block runs |
| trim_error | max \|error\| after one-point trim, -40 to 105 C, 4096 clocks | ≤ 3 C | 1.567 C | ss_cold sample 13 | met | model from block runs |
| trim_error_stretch | stretch: max \|error\| after one-point trim | ≤ 1.5 C | 1.567 C | ss_cold sample 13 | stretch, missed | model from block runs |
| noise_stretch | stretch: model conversion noise, 4096 clocks | ≤ 0.05 C | 0.0621 C | tt sample 8 | stretch, missed | model from block runs |
| power | supply power at 1.8 V, 27 C, clock generator and counter included | ≤ 65 uW | 57.45 uW | tt | met | transistors, OTA1 extracted, bq_ctrl's routed netlist (cells, no wires) |
| model_match | \|model count - transistor count\|, 256 clocks | ≤ 2 counts | 1 counts | tt temp=27 | met | whole circuit and model |
| ptat_offset | PTAT loop input-referred offset, sigma | reported | 116.2 uV | tt, sigma of 20 samples | reported | schematic |
| s2d_offset | single-to-differential stage input-referred offset, sigma (as delta-VBE) | reported | 82.49 uV | tt, sigma of 20 samples | reported | schematic |
| mod_offset_chop_off | modulator input-referred offset, chopping off, sigma | reported | 1.543e+04 uV | tt, sigma of 20 samples | reported | transistors, OTA1 extracted |
| mod_offset_chop_on | modulator input-referred offset, chopping on, sigma | reported | 234.9 uV | tt, sigma of 20 samples | reported | transistors, OTA1 extracted |
| ctrl_bench | bq_ctrl self-checking bench: failed checks | ≤ 0 checks | 0 checks | tt | met | logic (Icarus) |
| ctrl_reset | bq_ctrl reset test: outputs unknown after reset | ≤ 0 outputs | 0 outputs | tt | met | logic (Icarus) |
| ctrl_route | bq_ctrl routed by the stock flow: routing violations | ≤ 0 violations | 0 violations | tt | met | routed (OpenROAD, OpenSTA) |
| ctrl_slack_slow | bq_ctrl worst setup or hold slack, slow Liberty corner, 5 % derate | ≥ 0 ns | 0.1831 ns | tt | met | routed (OpenROAD, OpenSTA) |
| ctrl_slack_fast | bq_ctrl worst setup or hold slack, fast Liberty corner, 5 % derate | ≥ 0 ns | 0.1314 ns | tt | met | routed (OpenROAD, OpenSTA) |
| chop_missing | clocks of the conversion on which CHOP did not toggle (design review R16) | ≤ 0 clocks | 0 clocks | tt temp=-40 | met | transistors, OTA1 extracted, bq_ctrl in Icarus |
| count256_mc | \|count - 256 Vin/Vref\| over mismatch, every sample, whole circuit | ≤ 4 counts | 0.8879 counts | tt sample 1 | met | transistors, OTA1 extracted, bq_ctrl in Icarus |
| count_ramp | \|count - 256 Vin/Vref\| of a conversion started during the supply ramp, input settled over it | ≤ 4 counts | 0.1881 counts | tt | met | transistors, OTA1 extracted, bq_ctrl in Icarus |
| int1_swing | integrator 1 output, largest excursion a side from VCM over a conversion at mu 0.42 and 0.80 (design review R1) | ≤ 0.2 V | 0.1406 V | ff_hot mu=0.8 | met | transistors, OTA1 extracted |
| int2_swing | integrator 2 output, largest excursion a side from VCM over a conversion at mu 0.42 and 0.80 (design review R1) | ≤ 0.2 V | 0.1102 V | ss_cold mu=0.8 | met | transistors, OTA1 extracted |
| mod_offset_on_sigma | modulator input-referred offset, chopping on, sigma of 20 samples (error budget 100 uV) | ≤ 100 uV | 234.9 uV | tt, sigma of 20 samples | missed, pending | transistors, OTA1 extracted |
| startup_leak | PTAT start-up current into the core after start-up | ≤ 0.1 nA | 0.02047 nA | ff_hot temp=105 | met | schematic |
| dac_gain_err | DAC gain at codes 0, 31, 32, 63 against 2 (0.92 + 0.0025 code), largest error | ≤ 0.2 % | 0.1078 % | ss_cold | met | schematic |
| dac_carry_dnl | DAC carry DNL at code 31 -> 32, 3 sigma over mismatch | ≥ -0.18 and ≤ 0.18 LSB | -0.115 LSB | tt, 3sigma of 20 samples | met | schematic |
| chain_supply | PTAT-DAC-S2D gain change from 1.8 V to 1.62 or 1.98 V, trimmed at one supply (second review, case 1) | ≤ 0.05 % | 0.02628 % | ss_cold temp=105 | met | schematic |
| s2d_headroom | least VDS - VDsat over the output stacks of bq_dac and bq_s2d, trim codes 0 and 63 (design review R20) | ≥ 50 mV | 75.2 mV | ss_cold temp=105 | met | schematic |
| ptat_offset_sigma | PTAT loop additive offset as dVBE, sigma of 20 samples (error budget: 150 uV) | ≤ 150 uV | 116.2 uV | tt, sigma of 20 samples | met | schematic |
| s2d_offset_sigma | S2D additive offset as dVBE, sigma of 20 samples (error budget: 100 uV) | ≤ 100 uV | 82.49 uV | tt, sigma of 20 samples | met | schematic |
| ptat_settle_mc | PTAT start-up and settling within 50 us for every mismatch sample | ≤ 50 us | 31.32 us | tt sample 4 | met | schematic |
| dac_line_pm | bq_dac's low-bit line buffer loop, phase margin from the step's overshoot (two-pole loop) | ≥ 45 deg | 52.71 deg | ff_hot temp=105 | met | schematic |
| ota1_gain_typ | OTA1 DC gain at typical, least over chopper states and outputs at 0, +-0.2 V a side (target of the leak budget) | ≥ 65 dB | 80.96 dB | tt | met | OTA1 extracted |
| ota1_gain_hot | OTA1 DC gain at 105 C: the leak drift 2/A stays within 0.2 K after trim only at >= 60 dB (design review R2) | ≥ 60 dB | 70.87 dB | ss_cold temp=105 | met | OTA1 extracted |
| ota1_settling | OTA1 DM loop time constant 1/(2 pi fc), the slower network: 7 tau within the 0.95 us phase | ≤ 110 ns | 28.37 ns | ss_cold temp=-40 | met | OTA1 extracted |
| ota1_supply | OTA1 supply current at 27 C, the 1 uA into IBIAS included (architecture budget) | ≤ 7 uA | 6.49 uA | tt | met | OTA1 extracted |
| ota2_dc_gain | OTA2 DC gain, outputs at 0, +-0.2 V a side: integrator 2's leak (about 1/A) acts behind integrator 1, whose gain divides its input-referred error, so 40 dB suffices | ≥ 40 dB | 69.42 dB | ss_cold temp=105 | met | schematic |
| ota2_settling | OTA2 DM loop time constant, the slower network: 7 tau within the 0.95 us phase | ≤ 110 ns | 26.95 ns | ss_cold temp=-40 | met | schematic |
| ota2_supply | OTA2 supply current at 27 C, the 0.5 uA into IBIAS included (architecture budget) | ≤ 3.5 uA | 3.285 uA | tt | met | schematic |
| cmp_decide | comparator decisions at +-1, +-100, +-400 mV (CM 0.7, 0.8, 0.9 V) right and at a logic level 0.5 us after the edge | ≥ 1  | 1  | tt temp=-40 | met | schematic |
| cmp_delay | comparator delay, CLK rising to the bit at VDD/2, at +-1 mV | ≤ 300 ns | 15.64 ns | ss_cold temp=-40 | met | schematic |
| cmp_reset | RST presets Q = 0, QB = 1 with zero input | ≥ 1  | 1  | tt temp=-40 | met | schematic |
| cmp_current | comparator mean supply current at 500 kHz (architecture budget) | ≤ 0.5 uA | 0.07299 uA | tt | met | schematic |
| clk_nonoverlap | least gap between the P1 and P2 groups (phases, D phases and complements), both orders | ≥ 5 ns | 5.6 ns | ff_hot temp=105 | met | schematic |
| clk_chop | CHOP toggles once a clock in the gap before P1, CHOPB its complement, CHOP_EN low holds it | ≥ 1  | 1  | tt temp=-40 | met | schematic |
| clk_enable | EN low holds every phase and CMPCLK low, and the phases run again after it | ≥ 1  | 1  | tt temp=-40 | met | schematic |
| clk_current | clock generator mean supply current at 500 kHz, 100 fF a phase (architecture budget) | ≤ 3 uA | 1.981 uA | tt | met | schematic |
| cmp_hold | comparator clocked by bq_clkgen: each bit right and held at one logic level until the next decision, its input stepping across zero by 300 mV at the reset edge | ≥ 1  | 1  | tt temp=-40 | met | schematic |
| reading_current | the committed reading function f read against the nominal part as built: largest \|f(mu(T)) - T\|, -40 .. 105 C | ≤ 0.05 C | 0.004 C | tt | met | model from block runs |
| model_trim_tt | \|gain error\| at the trim temperature after trim, model at tt without mismatch | ≤ 0.2 % | 0.00222 % | tt | met | model from block runs |

## Error budget after one-point trim (row 6)

Run: clean-clone CI run, bash .ci/run, 2026-12-26 02:09 UTC, 8 cores, 51 min (commit 85f2bd3); 61 parts (model_trim's corners and mismatch samples).

| part of the error after trim | worst | mean | architecture's budget for it |
|---|---|---|---|
| trim residual: the gain error left at 27 C, alone | 0.44 K | 0.24 K | trim residual (row 5) 0.68 K |
| the chain at 1.8 V beyond it: PTAT and S2D offsets, mirror drift, curvature and mean offsets about f, the switched-Cs1 load's drift | 1.06 K | 0.31 K | random terms 1.16 K (rss) + curvature 0.3 K + systematic offsets 0.2 K |
| the chain at 1.62 or 1.98 V against 1.8 V | 0.10 K | 0.10 K | supply drift 0.19 K |
| the modulator: leak, comparator, reference, the reset count's quantisation, noise | 0.17 K | 0.13 K | quantisation 0.11 K + leak drift 0.2 K + modulator offset 0.07 K |
| all together (row 6) | 1.57 K | 0.54 K | 2.84 K (row 6: 3 K) |

The parts' worst values fall at different temperatures, supplies and parts, so they do not add up to the total's.

The architecture's budget (architecture, Error budget after one-point trim) sums to 2.84 K
against row 6's 3 K; the model gives 1.57 K at its worst part and 0.54 K on the mean. The
chopped modulator's residual offset (235 uV sigma, project row mod_offset_on_sigma) is not
in the model; at 3 sigma it would add about 0.16 K at 105 C by the architecture's
conversion (0.07 K a 100 uV sigma).

## Power by block

At 1.8 V, 27 C (tt), 500 kHz, from the clean-clone CI run, bash .ci/run, 2026-12-26 02:09 UTC, 8 cores, 51 min (commit 85f2bd3):

| block | figure | value | how |
|---|---|---|---|
| all of it (row 7) | power.total_uw | 57.45 uW | analog_uw + ctrl_uw: the two blocks on the same ideal supply, over 8 clocks of a running conversion (benches/power.py) |
| bq_afe (PTAT, DAC, S2D, modulator, clock generator) | power.analog_uw | 56.59 uW | bq_afe alone on the board, converting, LOOP_RST released at 73.5 us, BS loaded by bq_ctrl's input cell (power_afe.sp) |
| of it: OTA1 | ota1_supply | 6.49 uA | block bench (OTA1 extracted) |
| of it: OTA2 | ota2_supply | 3.29 uA | block bench (schematic) |
| of it: comparator | cmp_current | 0.073 uA | block bench at 500 kHz |
| of it: clock generator | clk_current | 1.98 uA | block bench at 500 kHz, 100 fF a phase |
| of it: bq_dac's low-bit line buffer (MBF, MBS) | MBS's drain current | 3.68 uA | operating point of dac_line's deck at tt, 27 C (ngspice, 2026-12-25); 6.6 uA at ss_cold, -40 C |
| of it: bq_ptat's own current | VDD current less its four outputs | 7.06 uA | operating point of bq_ptat with its outputs into diodes at tt, 27 C (ngspice, 2026-12-26); 0.61 uA of it IBIAS_AUX's second mirror pair |
| bq_ctrl | power.ctrl_uw | 0.86 uW | the routed netlist alone (cells/bq_ctrl_gl.spice, 248 sky130_fd_sc_hd cells, without the wires' parasitics), clocked by the board's clock and fed bq_afe's bit stream, counting; its LOOP_RST release within 10 ns of bq_afe's deck (power_ctrl.sp) |
| reference (from the board) | power.ref_uw | 0.021 uW | reported, not counted |

Row 7 (at most 65 uW, clock generator and counter included) is met: 57.45 uW.

## Area

| block | area | source |
|---|---|---|
| bq_ota1 (drawn, gdstk) | 12,663 um2 (97.14 x 130.35 um) | signoff run signoff/bq_ota1.toml, 2026-12-24 |
| bq_ctrl (stock ORFS, sky130hd) | 2,948 um2 of cells, 248 cells | ctrl_flow in the same CI run |
| the other blocks | not drawn | only OTA1 is laid out (architecture, Layout) |

## Curves

![error after trim](error_after_trim.png)

![count against temperature](count_vs_temp.png)

![bq_ota1 layout](bq_ota1_layout.png)

error_after_trim.png and count_vs_temp.png: doc/plot_datasheet.py on the clean-clone CI run, bash .ci/run, 2026-12-26 02:09 UTC, 8 cores, 51 min (commit 85f2bd3).
bq_ota1_layout.png: layout/plot_layout.py on build/gds/bq_ota1.gds (2026-12-24).

## What the model is and is not

The model (model/) is the modulator's difference equations with each error as its own term,
its parameters from block runs of the product's cells at the same corner and mismatch sample:
the PTAT-DAC-S2D chain's output from transients started by a supply ramp (five temperatures at
the corner's supply, three at the other two supplies), each trim code written as an operating
point at 27 C, the S2D's switched-Cs1 load from a bq_s2d transient, OTA1's DC gain at -40,
27 and 105 C, the comparator's offset and hysteresis from a staircase input. Its OTA noise is
an estimate: OTA1's white input-referred density from .noise at 100 kHz, taken over an
estimated closed-loop bandwidth, with kT/C of the sampling capacitors, drawn per sample from a
seeded generator. Not in the model: the capacitors' unit mismatch (ratios are unit counts),
OTA2's leak, the chopped modulator's residual offset (project row mod_offset_on_sigma, a
separate transistor run), the DAC code ratios' drift with temperature (taken at 27 C).
