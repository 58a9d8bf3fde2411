# bisque-sense

bisque-sense is a hard temperature-to-digital macro for a SKY130 (sky130A, 1.8 V devices)
optical-link transceiver: link firmware reads the die temperature from it to retune laser
bias and correct oscillator drift. A self-biased PTAT generator (delta-VBE of pnp_05v5
devices at 1 : 64, 3 : 192 units, across res_high_po) feeds a 6-bit gain-trim current DAC and a
resistor-loaded single-to-differential stage; a second-order switched-capacitor
sigma-delta modulator with a chopped first OTA converts that PTAT voltage against a bench
reference, and its ones are counted over 256 or 4096 clocks of a 500 kHz clock. The
target is ±3 C from -40 to 105 C after one production trim, under 65 uW. Every block is on
transistors, the chopped OTA1 is drawn (gdstk) and its extraction is simulated in every
bench; the corners and mismatch runs are in the sign-off, with the rows still missed in
signoff/pending; the conversion control, the model, the trim procedure and the datasheet
are the next issue's (signoff/pending lists them).

## Block diagram

```
 VDD ─┬───────────────────────────────────────────────────────────────────────────────┐
      │                                                                               │
  bq_ptat ──IPTAT 1 uA──> bq_dac ──Idac = 2 (0.92 + 0.0025 TRIM) IPTAT──> bq_s2d      │
  dVBE/R1, 1 : 64 pnp       6-bit gain trim          ±Idac into RL = 90 kohm          │
  NMOS loop amp, start-up  IBAUX 0.5 uA ─> VCMS     VINP/VINN (0.36 V at 27 C)        │
      │ IB1 1 uA, IB2 0.5 uA                               │                          │
      └────────────────────────────────────┐                ▼                          │
                                        bq_sdm: Cs1/Cr1/Cf1 ─ OTA1 (chopped, SC CMFB)  │
  VREFP/VREFN (bench 0.607 V, 1k, 5p) ──>          Cs2/Cr2/Cf2 ─ OTA2 (SC CMFB)      │
                                                   bq_cmp (StrongARM + SR latch) ──> BS
  CLK 500 kHz ─> bq_clkgen (sky130_fd_sc_hd) ─> P1 P2 P1D P2D (+bars) CHOP CMPCLK      │
  LOOP_RST ─> bq_sdm (integrators to VCM, latch preset)                                │
  BS ─> counter (the bench counts until bq_ctrl exists) ─> COUNT = N Vin/Vref          │
```

Cells, one subcircuit a file under `cells/`: `bq_ptat`, `bq_dac`, `bq_s2d`, `bq_ota1`,
`bq_ota2`, `bq_cmp`, `bq_clkgen` (the leaf cells the sign-off lists), and the levels above,
`bq_sdm` and `bq_afe`, which the benches include. The architecture's numbers (currents,
capacitors, coefficients) are in each cell's header; departures from the architecture are
said there and in the design-failure notes.

## Results

Every row of the specification (the locked limits) and the project's own rows, from one
whole sign-off run, `bash .ci/run` (which calls `make test`: pytest, `signoff run
signoff/bq_ota1.toml`, `signoff run signoff/bisque.toml -j 8`) on a clean clone, CI=true and
an empty HOME, this machine (8 cores), started 2026-12-24 23:20 UTC; wall time 1412 s
(24 minutes). It ended SIGNOFF OPEN: everything that failed is in signoff/pending (the
unbuilt parts' rows and mod_offset_on_sigma). A second clean-clone run on the commit that
regenerated the delay tables (started 2026-12-24 23:46 UTC) also ended SIGNOFF OPEN, after
1489 s; its conv256 at ff_hot, -40 C took 642 s and at tt, 27 C 373 s.

Netlists: rows on bq_ota1 (ota1_dc_gain, ota1_pm_dm, ota1_pm_cm, ota1_gain_typ,
ota1_gain_hot, ota1_settling, ota1_supply) and every whole-circuit run (conv256, power,
sdm_swing, mod_offset) simulate the extracted OTA1 (Magic, capacitance only, from
build/gds/bq_ota1.gds); every other row is on the schematic netlists; the model's rows
(trim_residual, trim_error, the stretch rows, model_match) are not built. bq_ota1's own
configuration passed in the same run: drc, lvs, pex, its DC gain on the extraction and its
layout fault (pair gates swapped, caught by LVS).

Run: clean-clone CI run, bash .ci/run, 2026-12-24 23:20 UTC, 8 cores, 24 min. Values are the worst over the row's points.

| row | specification | limit | value | where | state |
|---|---|---|---|---|---|
| ota1_dc_gain | OTA1 DC gain (differential, in its integrator) | ≥ 55 dB | 70.87 dB | ss_cold temp=105 | met |
| ota1_pm_dm | OTA1 differential loop phase margin | ≥ 50 deg | 55.08 deg | ss_cold temp=-40 | met |
| ota1_pm_cm | OTA1 common-mode (CMFB) loop phase margin | ≥ 50 deg | 94.47 deg | tt temp=-40 | met |
| count256_error | \|count - 256 Vin/Vref\|, 256 clocks, whole circuit | ≤ 4 counts | 0.9539 counts | ss_cold temp=-40 | met |
| count256_tt | \|count - 256 Vin/Vref\|, 256 clocks, whole circuit, at typical | ≤ 4 counts | 0.1705 counts | tt | met |
| ota2_pm_dm | OTA2 differential loop phase margin | ≥ 45 deg | 74.83 deg | ss_cold temp=-40 | met |
| ota2_pm_cm | OTA2 common-mode (CMFB) loop phase margin | ≥ 45 deg | 91.08 deg | ff_hot temp=-40 | met |
| ptat_loop_pm | PTAT core amplifier loop phase margin | ≥ 45 deg | 52.37 deg | ff_hot temp=-40 | met |
| ptat_settle | PTAT generator start-up and settling after a 10 us supply ramp | ≤ 50 us | 44.65 us | ss_cold temp=105 | met |
| trim_residual | \|gain error\| at the trim temperature after trim | ≤ 0.2 % | | | pending (not measured) |
| trim_error | max \|error\| after one-point trim, -40 to 105 C, 4096 clocks | ≤ 3 C | | | pending (not measured) |
| trim_error_stretch | stretch: max \|error\| after one-point trim | ≤ 1.5 C | | | not measured |
| noise_stretch | stretch: model conversion noise, 4096 clocks | ≤ 0.05 C | | | not measured |
| power | supply power at 1.8 V, 27 C, clock generator and counter included | ≤ 65 uW | | | pending (not measured) |
| model_match | \|model count - transistor count\|, 256 clocks | ≤ 2 counts | | | pending (not measured) |
| ptat_offset | PTAT loop input-referred offset, sigma | reported | 116.2 uV | tt, sigma of 20 samples | reported |
| s2d_offset | single-to-differential stage input-referred offset, sigma (as delta-VBE) | reported | 82.49 uV | tt, sigma of 20 samples | reported |
| mod_offset_chop_off | modulator input-referred offset, chopping off, sigma | reported | 1.543e+04 uV | tt, sigma of 20 samples | reported |
| mod_offset_chop_on | modulator input-referred offset, chopping on, sigma | reported | 234.9 uV | tt, sigma of 20 samples | reported |
| ctrl_bench | bq_ctrl self-checking bench: failed checks | ≤ 0 checks | | | pending (not measured) |
| ctrl_reset | bq_ctrl reset test: outputs unknown after reset | ≤ 0 outputs | | | pending (not measured) |
| ctrl_route | bq_ctrl routed by the stock flow: routing violations | ≤ 0 violations | | | pending (not measured) |
| ctrl_slack_slow | bq_ctrl worst setup or hold slack, slow Liberty corner, 5 % derate | ≥ 0 ns | | | pending (not measured) |
| ctrl_slack_fast | bq_ctrl worst setup or hold slack, fast Liberty corner, 5 % derate | ≥ 0 ns | | | pending (not measured) |
| startup_leak | PTAT start-up current into the core after start-up | ≤ 0.1 nA | 0.02047 nA | ff_hot temp=105 | met |
| dac_gain_err | DAC gain at codes 0, 31, 32, 63 against 2 (0.92 + 0.0025 code), largest error | ≤ 0.2 % | 0.09342 % | ss_cold | met |
| dac_carry_dnl | DAC carry DNL at code 31 -> 32, 3 sigma over mismatch | ≥ -0.18 and ≤ 0.18 LSB | -0.1453 LSB | tt, 3sigma of 20 samples | met |
| chain_supply | PTAT-DAC-S2D gain change from 1.8 V to 1.62 or 1.98 V, trimmed at one supply (second review, case 1) | ≤ 0.05 % | 0.02608 % | ss_cold temp=105 | met |
| s2d_headroom | least VDS - VDsat over the output stacks of bq_dac and bq_s2d, trim codes 0 and 63 (design review R20) | ≥ 50 mV | 75.16 mV | ss_cold temp=105 | met |
| ptat_offset_sigma | PTAT loop additive offset as dVBE, sigma of 20 samples (error budget: 150 uV) | ≤ 150 uV | 116.2 uV | tt, sigma of 20 samples | met |
| s2d_offset_sigma | S2D additive offset as dVBE, sigma of 20 samples (error budget: 100 uV) | ≤ 100 uV | 82.49 uV | tt, sigma of 20 samples | met |
| ptat_settle_mc | PTAT start-up and settling within 50 us for every mismatch sample | ≤ 50 us | 31.45 us | tt sample 4 | met |
| ota1_gain_typ | OTA1 DC gain at typical, least over chopper states and outputs at 0, +-0.2 V a side (target of the leak budget) | ≥ 65 dB | 80.96 dB | tt | met |
| ota1_gain_hot | OTA1 DC gain at 105 C: the leak drift 2/A stays within 0.2 K after trim only at >= 60 dB (design review R2) | ≥ 60 dB | 70.87 dB | ss_cold temp=105 | met |
| ota1_settling | OTA1 DM loop time constant 1/(2 pi fc), the slower network: 7 tau within the 0.95 us phase | ≤ 110 ns | 28.37 ns | ss_cold temp=-40 | met |
| ota1_supply | OTA1 supply current at 27 C, the 1 uA into IBIAS included (architecture budget) | ≤ 7 uA | 6.49 uA | tt | met |
| ota2_dc_gain | OTA2 DC gain, outputs at 0, +-0.2 V a side: integrator 2's leak (about 1/A) acts behind integrator 1, whose gain divides its input-referred error, so 40 dB suffices | ≥ 40 dB | 69.42 dB | ss_cold temp=105 | met |
| ota2_settling | OTA2 DM loop time constant, the slower network: 7 tau within the 0.95 us phase | ≤ 110 ns | 26.95 ns | ss_cold temp=-40 | met |
| ota2_supply | OTA2 supply current at 27 C, the 0.5 uA into IBIAS included (architecture budget) | ≤ 3.5 uA | 3.285 uA | tt | met |
| cmp_decide | comparator decisions at +-1, +-100, +-400 mV (CM 0.7, 0.8, 0.9 V) right and at a logic level 0.5 us after the edge | ≥ 1  | 1  | tt temp=-40 | met |
| cmp_delay | comparator delay, CLK rising to the bit at VDD/2, at +-1 mV | ≤ 300 ns | 15.64 ns | ss_cold temp=-40 | met |
| cmp_reset | RST presets Q = 0, QB = 1 with zero input | ≥ 1  | 1  | tt temp=-40 | met |
| cmp_current | comparator mean supply current at 500 kHz (architecture budget) | ≤ 0.5 uA | 0.07299 uA | tt | met |
| clk_nonoverlap | least gap between the P1 and P2 groups (phases, D phases and complements), both orders | ≥ 5 ns | 5.6 ns | ff_hot temp=105 | met |
| clk_chop | CHOP toggles once a clock in the gap before P1, CHOPB its complement, CHOP_EN low holds it | ≥ 1  | 1  | tt temp=-40 | met |
| clk_enable | EN low holds every phase and CMPCLK low, and the phases run again after it | ≥ 1  | 1  | tt temp=-40 | met |
| clk_current | clock generator mean supply current at 500 kHz, 100 fF a phase (architecture budget) | ≤ 3 uA | 1.981 uA | tt | met |
| cmp_hold | comparator clocked by bq_clkgen: each bit right and held at one logic level until the next decision, its input stepping across zero by 300 mV at the reset edge | ≥ 1  | 1  | tt temp=-40 | met |
| int1_swing | integrator 1 output, largest excursion a side from VCM over a conversion at mu 0.42 and 0.80 (design review R1) | ≤ 0.2 V | 0.1406 V | ff_hot mu=0.8 | met |
| int2_swing | integrator 2 output, largest excursion a side from VCM over a conversion at mu 0.42 and 0.80 (design review R1) | ≤ 0.2 V | 0.1102 V | ss_cold mu=0.8 | met |
| mod_offset_on_sigma | modulator input-referred offset, chopping on, sigma of 20 samples (error budget 100 uV) | ≤ 100 uV | 234.9 uV | tt, sigma of 20 samples | missed, pending |
| chop_missing | clocks of the conversion on which CHOP did not toggle (design review R16) | ≤ 0 clocks | 0 clocks | tt temp=-40 | met |
| count256_mc | \|count - 256 Vin/Vref\| over mismatch, every sample, whole circuit | ≤ 4 counts | 0.9588 counts | tt sample 1 | met |

Design review findings and their guards: doc/design_review.rst. Design failures and the
attempts on every missed row: doc/failures.md. Crossings (outside CI): doc/crossings.md.
The longer reasoning behind each cell: doc/design_notes.md.

### Run times (same CI run, 8 parallel jobs, one thread each)

The whole-circuit decks integrate by Gear with the KLU solver (design review R10, R14):
balance_error at tt, 27 C was 0.7368 count at the default trapezoidal rule, 0.7320 with
Gear and 0.7315 with Gear and KLU (signoff sim, 2026-12-24, the same deck and cells).

| run | wall time |
|---|---|
| conv256, tt 27 C | 6.8 min |
| conv256, tt -40 / 105 C | 8.9 / 7.5 min |
| conv256, ss_cold -40 / 105 C | 7.7 / 7.6 min |
| conv256, ff_hot -40 / 105 C | 10.5 / 7.1 min |
| conv256, mismatch samples 1 .. 4 | 6.7 .. 7.8 min |
| sdm_swing | 4.8 .. 6.6 min a point |
| mod_offset | 0.8 .. 1.0 min a sample |
| power | 1.0 min |
| whole CI run | 1412 s (24 min) |

From run.log.cmd to post.log of each run in the CI's build folder. The run at ff_hot, -40 C
is the dearest: its clock generator's gap ramps and phase chains cost Newton iterations at
every edge (design-failure notes, conv256 at ff_hot, -40 C). A 101 us slice of conv256 at
tt, one thread (2026-12-24): 136 s with the 182-transistor clock generator, 51 s with the
62-transistor one, 44 s with ideal phase sources; at ff, -40 C the 70-transistor cell with
its sharpening pairs took the slice from 101 k to 90 k Newton iterations.

### OTA1 layout

![bq_ota1 layout](doc/bq_ota1_layout.png)

layout/bq_ota1.py (gdstk) draws it; `make layout` writes build/gds/bq_ota1.gds;
doc/bq_ota1_layout.png is made by layout/plot_layout.py. Area 12,663 um2 (97.14 x 130.35 um),
from `signoff run signoff/bq_ota1.toml`, 2026-12-24.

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
  the inputs the project writes, `faults/` the planted faults); `doc/`: the review table, the design-failure notes, design notes, crossings and plots;
  `layout/`: the OTA1 layout script.
