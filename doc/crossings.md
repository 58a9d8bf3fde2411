# Crossings

Runs outside CI at the crossing corners of the configuration `signoff/crossings.toml`
(slow and cold at both supply ends, fast and hot at the low supply, and the passives against
the transistors), each block's shortest bench once. Command:
`signoff sim signoff/crossings.toml BENCH --corner NAME --at temp=T`.

| corner | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_m40_162 | ss | 1.62 V | -40 C | high |
| ss_m40_198 | ss | 1.98 V | -40 C | high |
| ff_105_162 | ff | 1.62 V | 105 C | low |
| ss_m40_162_rclow | ss | 1.62 V | -40 C | low |
| ff_105_198_rchigh | ff | 1.98 V | 105 C | high |

## bq_ota1 (ota1_loop, extracted layout)

Run 2026-12-24, 08:48 .. 08:51 UTC, on the extraction of build/gds/bq_ota1.gds.

| corner | T | dc_gain_db | pm_dm_deg | pm_cm_deg | tau_ns |
|---|---|---|---|---|---|
| ss_m40_162 | -40 | 79.39 | 58.27 | 102.9 | 30.7 |
| ss_m40_198 | -40 | 79.97 | 73.62 | 100.8 | 30.3 |
| ff_105_162 | 105 | 74.91 | 69.32 | 97.7 | 19.6 |
| ss_m40_162_rclow | -40 | 79.38 | 53.92 | 105.0 | 25.0 |
| ff_105_198_rchigh | 105 | 78.11 | 72.75 | 96.4 | 23.8 |

The least DM margin is at slow transistors with low passives (53.9 deg against 50): the
network capacitors are smallest there and the folding-node pole is slowest. Every row of
OTA1 holds at every crossing run.

## Comparator (cmp_dec)

Run 2026-12-24, 15:53 UTC, `signoff sim signoff/crossings.toml cmp_dec --corner C --at temp=T`,
each crossing corner at -40 and at 105 C (bq_cmp as in this round; schematic).

| corner | T | decide_ok | delay_ns | rst_ok | iavg_ua | kick_dm_mv | kick_cm_mv |
|---|---|---|---|---|---|---|---|
| ss_m40_162 | -40 | 1 | 11.39 | 1 | 0.031 | 1.98 | 9.70 |
| ss_m40_162 | 105 | 1 | 4.40 | 1 | 0.032 | 2.78 | 12.82 |
| ss_m40_198 | -40 | 1 | 10.16 | 1 | 0.038 | 2.62 | 9.98 |
| ss_m40_198 | 105 | 1 | 3.99 | 1 | 0.041 | 3.21 | 13.54 |
| ff_105_162 | -40 | 1 | 5.54 | 1 | 0.030 | 2.23 | 11.12 |
| ff_105_162 | 105 | 1 | 3.09 | 1 | 0.032 | 3.04 | 14.39 |
| ss_m40_162_rclow | -40 | 1 | 11.39 | 1 | 0.031 | 1.98 | 9.70 |
| ss_m40_162_rclow | 105 | 1 | 4.40 | 1 | 0.032 | 2.78 | 12.82 |
| ff_105_198_rchigh | -40 | 1 | 4.96 | 1 | 0.038 | 2.90 | 11.77 |
| ff_105_198_rchigh | 105 | 1 | 2.94 | 1 | 0.048 | 3.35 | 15.16 |

Every comparator row holds (cmp_decide, cmp_delay at most 300 ns, cmp_reset, cmp_current at
most 0.5 uA). The passives do not enter this bench (no resistor or capacitor of the kit in
bq_cmp), so the rclow runs repeat the ss runs.

## Clock generator (clkgen) and comparator clocked by it (cmp_clk)

Run 2026-12-24, 16:52 UTC (clkgen rerun 17:10 UTC for chop_ok and en_ok), `signoff sim signoff/crossings.toml clkgen --corner C --at temp=T`
and the same for cmp_clk, each crossing corner at its own temperature, with the 62-transistor
bq_clkgen of commit 53ccc6c.

| corner | T | clkgen nonoverlap_ns | chop_toggles / clocks | chop_ok | en_ok | iavg_ua | cmp_clk hold_ok | hold_right (of 9) |
|---|---|---|---|---|---|---|---|---|
| ss_m40_162 | -40 | 22.0 | 106 / 106 | 1 | 1 | 1.86 | 1 | 9 |
| ss_m40_198 | -40 | 9.69 | 106 / 106 | 1 | 1 | 2.28 | 1 | 9 |
| ff_105_162 | 105 | 7.6 | 106 / 106 | 1 | 1 | 1.68 | 1 | 9 |
| ss_m40_162_rclow | -40 | 18.3 | 106 / 106 | 1 | 1 | 1.62 | 1 | 9 |
| ff_105_198_rchigh | 105 | 6.8 | 106 / 106 | 1 | 1 | 2.50 | 1 | 9 |

The gap stays at 5 ns or more and CHOP toggles on every clock at every crossing; the
comparator clocked by the generator holds each bit. The widest gap, 22 ns at slow, cold and
low supply, costs 2 % of a 0.95 us phase.

## PTAT, DAC and S2D (ptat_start, ptat_loop, dac_gain, s2d_headroom, chain_supply)

Run 2026-12-24, 16:33 .. 16:48 UTC, `signoff sim signoff/crossings.toml BENCH --corner C --at
temp=T --samples 0`, each crossing corner at its own temperature, with the 1 : 64 PTAT core
and the S2D's L 20 stacks of this round (ptat_start from a zero start). The ptat_start column
was run again on 2026-12-26, 02:10 UTC (`--samples 0`), with bq_ptat loaded by bq_dac, bq_s2d
and the OTAs' bias diodes and IBIAS_AUX leaving through its second mirror pair.

| corner | T | ptat_start settle_us | ptat_loop pm_deg | dac_gain err % | s2d_headroom mV | chain_supply % |
|---|---|---|---|---|---|---|
| ss_m40_162 | -40 | 38.82 | 58.2 | 0.0934 | 86.0 | 0.0143 |
| ss_m40_198 | -40 | 37.29 | 60.7 | 0.0728 | 85.8 | (one sweep with ss_m40_162) |
| ff_105_162 | 105 | 45.66 | 57.8 | 0.0271 | 79.5 | 0.0259 |
| ss_m40_162_rclow | -40 | 41.16 | 45.2 | 0.0934 | 77.0 | 0.0118 |
| ff_105_198_rchigh | 105 | 43.85 | 65.6 | 0.0354 | 86.8 | 0.0187 |

Every block works at every crossing and every row holds; the PTAT loop's margin is thinnest
with slow transistors and low passives (45.2 deg against 45), which sized Cc (10.1 pF; 9.5 pF
gave 42.9 deg there).

## OTA2 (ota2_loop), after its fourth sink unit

Run 2026-12-24, 18:48 UTC, `signoff sim signoff/crossings.toml ota2_loop --corner C --at temp=T`,
each crossing corner at its own temperature.

| corner | T | dc_gain_db | pm_dm_deg | pm_cm_deg | tau_ns |
|---|---|---|---|---|---|
| ss_m40_162 | -40 | 76.78 | 77.75 | 93.90 | 27.46 |
| ss_m40_198 | -40 | 76.26 | 80.05 | 94.90 | 27.21 |
| ff_105_162 | 105 | 74.42 | 78.43 | 91.48 | 16.66 |
| ss_m40_162_rclow | -40 | no figure | | | |
| ff_105_198_rchigh | 105 | 77.75 | 80.29 | 90.94 | 20.14 |

At ss_m40_162_rclow the bench printed no figure: its common-mode loop broken at the pin in
P2 peaked at 0.09 dB with no unity crossing inside the 1 Hz .. 1 GHz sweep (the operating
point took gmin stepping there), and the deck withholds every figure then. Whether the
common-mode loop or the operating point is at fault was not found in this round; the pending
list holds it (crossings_incomplete).

## Rerun after the lvt pair, the sharpening pairs, OTA2's nf devices and the latch guard

Run 2026-12-24, 23:05 .. 23:10 UTC, `signoff sim -j 4 signoff/crossings.toml ota1_loop
ota2_loop cmp_dec clkgen cmp_clk --corner ss_m40_162,ss_m40_198,ss_m40_162_rclow --at
temp=-40 --out build/signoff/xc_cold` and the same with `--corner
ff_105_162,ff_105_198_rchigh --at temp=105` (OTA1 extracted from the layout with the lvt
pair; the others schematic). These replace the tables above for these blocks.

| corner | T | OTA1 dc_gain_db | OTA1 pm_dm_deg | OTA1 pm_cm_deg | OTA2 dc_gain_db | OTA2 pm_dm_deg | OTA2 pm_cm_deg |
|---|---|---|---|---|---|---|---|
| ss_m40_162 | -40 | 80.38 | 55.08 | 94.98 | 77.28 | 74.83 | 94.11 |
| ss_m40_198 | -40 | 80.97 | 71.69 | 94.40 | 76.82 | 77.92 | 95.68 |
| ff_105_162 | 105 | 75.36 | 67.57 | 95.47 | 71.64 | 79.38 | 91.27 |
| ss_m40_162_rclow | -40 | 80.38 | 50.58 | 95.92 | 77.28 | 73.51 | 93.34 |
| ff_105_198_rchigh | 105 | 78.63 | 71.37 | 94.73 | 76.68 | 81.06 | 90.70 |

| corner | T | cmp delay_ns | cmp kick_dm_mv | clkgen nonoverlap_ns | p1d_lag_ns | chop_toggles | cmp_clk hold_ok |
|---|---|---|---|---|---|---|---|
| ss_m40_162 | -40 | 15.64 | 1.98 | 21.6 | 3.19 | 106 / 106 | 1 |
| ss_m40_198 | -40 | 12.33 | 2.62 | 9.37 | 1.87 | 106 / 106 | 1 |
| ff_105_162 | 105 | 4.77 | 3.04 | 7.4 | 1.90 | 106 / 106 | 1 |
| ss_m40_162_rclow | -40 | 14.54 | 1.98 | 16.37 | 3.17 | 106 / 106 | 1 |
| ff_105_198_rchigh | 105 | 4.43 | 3.35 | 6.6 | 1.40 | 106 / 106 | 1 |

Every comparator and clock generator row holds at every crossing (cmp_decide, cmp_reset and
cmp_hold 1 everywhere). OTA2 now gives its figures at ss_m40_162_rclow, with its matched
branches as nf devices; why the earlier run of that case gave none was not found. OTA1's DM margin is thinnest with slow transistors and low passives, 50.6 deg
against the locked 50 (the locked corners give 55.1 at least). ota1_supply and ota2_supply
read 8.4 and 4.4 uA at ff, 105 C, 1.98 V: those rows hold at 1.8 V, 27 C (the power row's
point), where they give 6.49 and 3.29 uA.

## Modulator (sdm_swing)

Run 2026-12-24, 23:05 .. 23:19 UTC, `signoff sim -j 5 signoff/crossings.toml sdm_swing
--corner ss_m40_162,ss_m40_198,ss_m40_162_rclow --at temp=-40 --out build/signoff/xs_cold`
and `signoff sim -j 3 signoff/crossings.toml sdm_swing --corner ff_105_162,ff_105_198_rchigh
--at temp=105 --out build/signoff/xs_hot` (whole modulator, phases from bq_clkgen, OTA1
extracted).

| corner | T | mu | bad_bits | x1_side_v | x2_side_v | count_error |
|---|---|---|---|---|---|---|
| ss_m40_162 | -40 | 0.42 | 0 | 0.0929 | 0.0793 | 0.484 |
| ss_m40_162 | -40 | 0.80 | 0 | 0.1268 | 0.1102 | 0.208 |
| ss_m40_198 | -40 | 0.42 | 0 | 0.1002 | 0.0643 | 1.485 |
| ss_m40_198 | -40 | 0.80 | 0 | 0.1471 | 0.1060 | 0.210 |
| ff_105_162 | 105 | 0.42 | 0 | 0.1002 | 0.0534 | 0.483 |
| ff_105_162 | 105 | 0.80 | 0 | 0.1224 | 0.0729 | 0.206 |
| ss_m40_162_rclow | -40 | 0.42 | 0 | 0.0918 | 0.0848 | 0.483 |
| ss_m40_162_rclow | -40 | 0.80 | 0 | 0.1469 | **0.2029** | 0.206 |
| ff_105_198_rchigh | 105 | 0.42 | 0 | 0.1027 | 0.0655 | 0.484 |
| ff_105_198_rchigh | 105 | 0.80 | 0 | 0.1340 | 0.1028 | 0.208 |

Every decision
is at a logic level and CHOP toggles on every clock. int2_swing misses at slow, cold, low
supply with low passives, mu 0.80: 0.2029 V against 0.2 V (0.1102 V with typical-to-high
passives at the same transistor corner). The case is listed in signoff/pending
(crossing_int2_swing); it was not mended in this round.

## Not run

Every block's shortest bench ran at the crossing corners.
