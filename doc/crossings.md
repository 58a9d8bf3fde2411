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

## Comparator (cmp_dec), run 2026-12-24 about 07:55 UTC, before this round's changes

| corner | T | cmp_decide | cmp_delay_ns | cmp_reset | iavg_ua |
|---|---|---|---|---|---|
| ss_m40_198 | -40, 105 | 1 | 3.99 .. 10.16 | 1 | 0.038 |

## Not run

The shortest benches of bq_ptat (ptat_loop, ptat_start), bq_dac (dac_gain), bq_s2d
(s2d_headroom), bq_ota2 (ota2_loop), bq_clkgen (clkgen) and the comparator's new cmp_clk
were not run at the crossing corners in this round; the pending list holds it
(crossings_incomplete).
