# Review table

Each finding of the design review of the architecture (R1 to R9) and of the second review
of the plan (cases 1 to 4), the guard that would fail if the fault came back, and its state.
A guard is a bench and row of `signoff run signoff/bisque.toml`, a [[fault]], or a test
under tests/. "Built" means the guard exists and runs in CI; its figures are in the
README's table of results and in signoff/pending where not met.

## Design review of the architecture

| ID | fault | guard | state |
|---|---|---|---|
| R1 | integrator swing beyond ±0.2 V a side at mu's ends | conv256 prints `x1_side_v`, `x2_side_v` (largest excursion from VCM a side over the conversion, benches/conv_post.py); project rows `int1_swing`, `int2_swing` (≤ 0.2 V) at trim codes 0 and 63, 105 C | built (tt) |
| R2 | OTA1 gain taken only at balanced outputs | ota1_loop's `dc_gain_db` is the least over balanced outputs and outputs held at ±0.2 V a side, in both chopper states (rows ota1_dc_gain) | built |
| R3 | a core stuck at zero, or a start-up that never releases, passing row 4 | ptat_start prints `settle_us` only when the 300 us current is within ±5 % of a forced-start operating point in the same deck; `startup_leak_na` as project row `startup_leak` (≤ 0.1 nA); [[fault]] tests/faults/no_startup.patch must fail `ptat_settle` | built |
| R4 | vin taken as a time mean instead of the sampled value | benches/conv_post.py takes vin at each P1 falling edge and prints the time mean apart (`vin_mean_v`); hold caps ≥ 25 Cs1 in bq_s2d | built; the model's input load (model match) is not built |
| R5 | no loop reset; metastable first decision | LOOP_RST in bq_sdm (summing nodes and outputs to VCM, comparator latch preset until the first P2); conv256 voids `count_error` when any decision is off a logic level at the P2 edge or mid-P2 (tests/test_conv_post.py plants such a bit and a reset released in P2) | built; bq_ctrl's bench is not built |
| R6 | DAC gain built as 0.92 + 0.0025 TRIM instead of twice that | dac_gain prints the gain at codes 0, 31, 32, 63 against 2 (0.92 + 0.0025 code); project row `dac_gain_err` | built |
| R7 | weak-inversion mirror ratio drift as an untrimmable offset | signal-chain mirrors in strong inversion (cells' comments); ptat_offset and s2d_offset fit the output over -40, 27 and 105 C per seed and report the additive part (20 samples) | built (reported rows); rows 5 and 6 on the model are not built |
| R8 | row 5 not closing: rounding, reading error, carry DNL | dac_dnl: carry DNL at 31 → 32 over 20 mismatch samples, project row `dac_carry_dnl` (≤ 0.18 LSB at 3 sigma) | DAC part built; the trim procedure and its pytest cases are not built |
| R9 | the product's conversion control in no gating run | bq_ctrl's bench and conv256 through d_cosim | not built (signoff/pending: bq_ctrl, d_cosim) |

## Second review of the plan

Four cases found by reading the plan and the specification (nothing was simulated then).
Each that held for the plan is entered here, briefly, with the run that shows it and its
guard.

| case | what held | shortest run | guard | state |
|---|---|---|---|---|
| 1 | A part is trimmed at one supply and used from 1.62 to 1.98 V: the chain's mirrors see their output VDS move with VDD, a gain error that a single-supply model_trim cannot see and the error budget had no line for. | chain_supply: operating points of bq_ptat + bq_dac + bq_s2d at 1.62, 1.8 and 1.98 V at each corner and temperature | project row `chain_supply` (≤ 0.09 %, the budget's 0.35 K at 105 C); model_trim's supply loop is written into its pending entry | built; see the results table |
| 2 | OTA1's margin can differ between the P2 network (Cs1 and Cr1 on, beta 0.63) and the P1 network (beta 0.91 .. 0.94, lighter load). | ota1_loop measures both networks in both chopper states and prints the least margin | rows ota1_pm_dm, ota1_pm_cm | handled: the least margin is the P1 network's, above 50 deg at every corner and temperature run |
| 3 | The settling wait before counting has no length; the first reading after power-up can start before the PTAT has settled. The runs here show a longer wait than the case expected: the OTAs' switched-capacitor CMFB takes some 20 clocks from the operating point too (docs/failures.md). | conv256 checks that its input did not move over the conversion and leaves count_error out when it did; sdm_swing and conv256 release LOOP_RST after 40 and 50 clocks | bq_ctrl's wait (at least 32 clocks after START) and its START-during-ramp run are written into bq_ctrl's pending entry | not built yet (listed) |
| 4 | DONE is undefined between conversions, so a trim read can take a stale COUNT. | none yet (no control logic) | bq_ctrl's pending entry: DONE a level that clears when START is accepted and rises when COUNT is valid, BUSY a pin, the host holding START until DONE is low | not built yet (listed) |
