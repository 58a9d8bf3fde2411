# bisque-sense

bisque-sense is a hard temperature-to-digital macro for a SKY130 (sky130A, 1.8 V devices)
optical-link transceiver: link firmware reads the die temperature from it to retune laser
bias and correct oscillator drift. A self-biased PTAT generator (delta-VBE of pnp_05v5
devices at 1 : 8 across res_high_po) feeds a 6-bit gain-trim current DAC and a
resistor-loaded single-to-differential stage; a second-order switched-capacitor
sigma-delta modulator with a chopped first OTA converts that PTAT voltage against a bench
reference, and its ones are counted over 256 or 4096 clocks of a 500 kHz clock. The
target is ±3 C from -40 to 105 C after one production trim, under 65 uW. This is the first
cut: every block is on transistors and the whole circuit converts at the typical corner;
corners, mismatch, the OTA1 layout, the conversion control, the model, the trim procedure
and the datasheet are the next issues' (signoff/pending lists them).

## Block diagram

```
 VDD ─┬───────────────────────────────────────────────────────────────────────────────┐
      │                                                                               │
  bq_ptat ──IPTAT 1 uA──> bq_dac ──Idac = 2 (0.92 + 0.0025 TRIM) IPTAT──> bq_s2d      │
  dVBE/R1, 1 : 8 pnp        6-bit gain trim          ±Idac into RL = 125 kohm          │
  NMOS loop amp, start-up                            VINP/VINN (0.50 V at 27 C)        │
      │ IB1 1 uA, IB2 0.5 uA, IBAUX 0.5 uA                  │                          │
      └────────────────────────────────────┐                ▼                          │
                                        bq_sdm: Cs1/Cr1/Cf1 ─ OTA1 (chopped, SC CMFB)  │
  VREFP/VREFN (bench, 1 kohm, 5 pF) ──────>        Cs2/Cr2/Cf2 ─ OTA2 (SC CMFB)        │
                                                   bq_cmp (StrongARM + SR latch) ──> BS
  CLK 500 kHz ─> bq_clkgen (sky130_fd_sc_hd) ─> P1 P2 P1D P2D (+bars) CHOP CMPCLK      │
  LOOP_RST ─> bq_sdm (integrators to VCM, latch preset)                                │
  BS ─> counter (the bench counts until bq_ctrl exists) ─> COUNT = N Vin/Vref          │
```

Cells, one subcircuit a file under `cells/`: `bq_ptat`, `bq_dac`, `bq_s2d`, `bq_ota1`,
`bq_ota2`, `bq_cmp`, `bq_clkgen` (the leaf cells the sign-off lists), and the levels above,
`bq_sdm` and `bq_afe`, which the benches include. The architecture's numbers (currents,
capacitors, coefficients) are in each cell's header; departures from the architecture are
said there and in docs/failures.md.

## Results

Every row of the specification (the locked limits) and the project's own rows, from one
whole sign-off run on the schematic netlists. "Pending" rows stand in signoff/pending with
their reason; the model's rows (5, 6 and the model match) are not built yet.

Run: `bash .ci/run` (which calls `make test`: `signoff run signoff/bisque.toml -j 8`) on a
clean clone, this machine (8 cores), started 2026-12-24 00:44 UTC, all three locked corners;
values read from that run's logs, the worst over each row's points. On the schematic
netlists (nothing is drawn yet). "Pending" rows stand in signoff/pending.

| row | specification | limit | value (worst) | where | state |
|---|---|---|---|---|---|
| ota1_dc_gain | 1: OTA1 DC gain, least over chopper states and outputs at 0, ±0.2 V a side | ≥ 55 dB | 70.4 dB | ss_cold, 105 C | met |
| ota1_pm_dm | 2: OTA1 DM loop phase margin, least over P1/P2 networks and chopper states | ≥ 50 deg | 71.0 deg | ss_cold, -40 C | met |
| ota1_pm_cm | 2: OTA1 CM (CMFB) loop phase margin | ≥ 50 deg | 91.1 deg | ff_hot, 105 C | met |
| count256_error | 3: \|count - 256 Vin/Vref\|, whole circuit | ≤ 4 counts | 1.75 counts | ss_cold, -40 C | met at five points; ff_hot, -40 C did not finish within the run's 100-minute limit: pending |
| ptat_settle | 4: PTAT start-up and settling after a 10 us ramp | ≤ 50 us | 47.5 us | ss_cold, 105 C | met |
| trim_residual | 5: gain error at the trim temperature after trim (model) | ≤ 0.2 % | | | pending: model not built |
| trim_error | 6: error after one-point trim, 4096 clocks (model) | ≤ 3 C | | | pending: model not built |
| power | 7: power at 1.8 V, 27 C, counter included | ≤ 65 uW | analog and clock generator 45.4 uW | tt, 27 C | pending: counter not on transistors |
| model_match | model count against transistors | ≤ 2 counts | | | pending: model not built |
| ptat_offset | PTAT loop offset before trim, sigma of 20 samples | reported | 477 uV (budget 150 uV) | tt | reported |
| s2d_offset | S2D offset as dVBE, sigma of 20 samples | reported | 94 uV (mean 224 uV) | tt | reported |
| mod_offset_chop_off | modulator offset, chopping off, sigma | reported | 14.8 mV | tt | reported |
| mod_offset_chop_on | modulator offset, chopping on, sigma | reported | 206 uV | tt | reported |
| count256_tt | project: row 3 at typical, 27 C | ≤ 4 counts | 0.66 counts (count 151) | tt, 27 C | met |
| int1_swing | project (R1): integrator 1 excursion a side, mu 0.42 and 0.80 | ≤ 0.2 V | 0.252 V | ff_hot, mu 0.80 | missed, pending |
| int2_swing | project (R1): integrator 2 excursion a side | ≤ 0.2 V | 0.220 V | ff_hot, mu 0.80 | missed, pending |
| chain_supply | project (second review case 1): chain gain, 1.62 / 1.98 V against 1.8 V | ≤ 0.09 % | 0.54 % | ss_cold, -40 C | missed, pending |
| startup_leak | project (R3): start-up current into the core | ≤ 0.1 nA | 0.016 nA | ff_hot, 105 C | met |
| dac_gain_err | project (R6): DAC gain at codes 0, 31, 32, 63 | ≤ 0.2 % | 0.250 % | ss_cold | missed, pending |
| dac_carry_dnl | project (R8): carry DNL 31 → 32, 3 sigma of 20 samples | ±0.18 LSB | -0.219 LSB | tt | missed, pending |
| ota1_gain_typ, ota1_gain_hot, ota1_settling, ota1_supply | project: OTA1 targets and budget | ≥ 65 dB tt, ≥ 60 dB at 105 C, tau ≤ 110 ns, ≤ 7 uA | 80.5 dB, 70.4 dB, 27.9 ns, 6.49 uA | | met |
| ota2_* | project: OTA2 gain, margins, settling, current | ≥ 40 dB, ≥ 45 deg, ≤ 110 ns, ≤ 3.5 uA | 65.0 dB, 77.4 deg, 27.5 ns, 3.29 uA | | met |
| cmp_decide, cmp_delay, cmp_reset, cmp_current | project: comparator | decisions right, ≤ 300 ns, ≤ 0.5 uA | all right, 11.4 ns, 0.033 uA | | met |
| clk_nonoverlap, clk_chop, clk_enable, clk_current | project: clock generator | ≥ 5 ns, ≤ 3 uA | 5.40 ns (ff_hot, -40 C), 1.45 uA | | met |

![conv256 at tt, 27 C: integrator outputs and bit stream after the loop reset](doc/conv256_tt.png)

(doc/conv256_tt.png, made by doc/plot_conv.py from that run's conv256 waveform.)

Reported before trim (rows without a bound): the PTAT loop's input-referred offset, the
single-to-differential stage's, and the modulator's with chopping off and on are in the
table's reported rows (sigma over 20 mismatch samples at tt).

Run times (same run): one whole-circuit 256-clock transient (bq_afe, 582 us simulated) takes
63 to over 90 minutes on one thread (tt 27 C: 65 minutes); the kit's models, the DAC's 567
unit devices and the clock generator's 33-cell delay line set the cost. The whole CI run
took 100 minutes (6023 s) on 8 cores, over the 60 minutes the first issue asked for;
making the whole-circuit run cheaper is the next issue's first task.

## Set-up and commands

The project needs these tools on the machine: **signoff** (the project's sign-off tool;
only a last line `SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending), ngspice 45, and the sky130A kit under `$PDK_ROOT`.
Two commands do all the rest on a fresh machine:

    make setup convert     # installs the Python packages and tools, then one 256-clock
                           # conversion of the whole circuit at tt, 27 C: count, vin,
                           # vref and the temperature read
    make setup test        # the tests: pytest, the whole sign-off run, the pending list

`make sim BENCH=ota1_loop CORNER=ss_cold` runs one bench at one corner while designing.
`make tables` rebuilds the gm/ID tables (sizing/sizing.py) and the delay tables
(sizing/delays.py); every device's comment cites the table figure that sized it.

## Layout of the repository

- `cells/`: one subcircuit a file; `benches/`: ngspice decks (and `conv_post.py`, which
  reads a conversion's waveforms); `signoff/`: the configuration (`bisque.toml` includes
  the locked `bisque.limits.toml` and one part file a group of blocks) and `pending`;
  `sizing/`: table generators, tables and look-up; `tests/`: pytest cases (`cases/` holds
  the inputs the project writes, `faults/` the planted faults); `docs/`: the review table
  (`review.md`) and the design-failure notes (`failures.md`).
