Design review table
===================

Every finding of the design reviews of bisque-sense (the review of the architecture, R1 to
R9; the review of the first cut, R10 to R17; the review of the revised plan, R18 to R23; the
second review's cases 1 to 4; and F1, found on the built circuit), with the failing case,
its severity, the fix or the reason for none, and the test or run that covers it. A guard is
a bench and row of ``signoff run signoff/bisque.toml``, a ``[[fault]]`` of that
configuration or of ``signoff/bq_ota1.toml``, or a pytest case under ``tests/``. Where a
guard is not built yet, the row says so and the part stands in ``signoff/pending``. Figures
are in the README's table of results, each with its run.

Severity: *high*, the converter misses a row of the specification or converts wrong;
*medium*, a row's margin or the error budget is eaten; *low*, a bench or a document misleads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - Integrator 1 carrying mu Vref (a1 = 0.5, unipolar reference into both integrators)
       swings 0.52 V a side; at 1.62 V the folded cascode leaves saturation.
     - high
     - a1 = 0.25, a2 = 0.5, b2 = 0.25 with a bipolar reference into integrator 2 (bq_sdm).
     - project rows ``int1_swing``, ``int2_swing`` (sdm_swing at mu 0.42 and 0.80, every
       corner, settled value at the end of each integrating phase against 0.2 V a side).
   * - R2
     - OTA1's gain taken only at balanced outputs; the leak (about 2/A) missing from the
       error budget.
     - medium
     - ota1_loop takes the least gain over balanced outputs and outputs at ±0.2 V a side;
       targets 65 dB at tt and 60 dB at 105 C.
     - locked row ``ota1_dc_gain`` on the extracted OTA1; project rows ``ota1_gain_typ``,
       ``ota1_gain_hot``. The model's leak from block runs is not built (issue of the model).
   * - R3
     - A core stuck in its zero state, or a start-up that never releases, passes row 4.
     - high
     - ptat_start prints ``settle_us`` only when the current at 300 us is within ±5 % of a
       forced-start operating point; start-up current into the core bounded.
     - ``[[fault]]`` tests/faults/no_startup.patch must fail ``ptat_settle``; project rows
       ``startup_leak`` and ``ptat_settle_mc`` (20 mismatch samples).
   * - R4
     - vin taken as a time mean, biasing count_error by 1 to 2 counts.
     - medium
     - vin taken at each input sample's freezing instant (P1 falling); hold caps ≥ 25 Cs1.
     - conv256 prints ``vin`` and ``vin_mean_v``; tests/test_conv_post.py. The model's input
       load (model match) is not built (issue of the model).
   * - R5
     - No loop reset; a metastable first decision.
     - high
     - LOOP_RST in bq_sdm (summing nodes to VCM, outputs shorted, latch preset until the
       first P2).
     - conv256 voids ``count_error`` when any decision is off a logic level
       (tests/test_conv_post.py plants one, and a reset released in P2). bq_ctrl's bench is
       not built (issue of the control).
   * - R6
     - DAC gain built as 0.92 + 0.0025 TRIM instead of twice that.
     - high
     - Idac = 2 (0.92 + 0.0025 TRIM) Iptat.
     - project row ``dac_gain_err`` (dac_gain at codes 0, 31, 32, 63, every corner).
   * - R7
     - A weak-inversion mirror's ratio error is an additive offset that trim cannot remove.
     - medium
     - signal-chain mirrors in strong inversion, ≥ 400 um2 a device.
     - ptat_offset and s2d_offset (additive part of a fit over -40, 27, 105 C, 20 samples);
       project rows ``ptat_offset_sigma``, ``s2d_offset_sigma``.
   * - R8
     - Row 5 does not close: rounding, reading error and carry DNL.
     - high
     - carry DNL ≤ 0.18 LSB at 3 sigma; confirming read may step one code.
     - project row ``dac_carry_dnl`` (20 samples); tests/test_trim.py (codes that must come
       out exactly, steps, codes 0 and 63, refused reads); locked row ``trim_residual``
       (model_trim, 3 corners x 20 samples).
   * - R9
     - The product's conversion control is in no gating run.
     - high
     - bq_ctrl through d_cosim in conv256 and model_match.
     - conv256 reads COUNT from bq_ctrl (Icarus in d_cosim) at DONE and voids count_error
       where it differs from the ones at the comparator; model_match runs the same deck;
       locked row ``ctrl_bench`` (the Icarus bench) and its planted logic fault.
   * - R10
     - One whole-circuit run took 65 to over 90 minutes; CI took 100 of its 120 minutes.
     - high
     - DAC branches as single fingered devices; a 70-transistor clock generator (the
       182-transistor one with its delay line made a 101 us slice 2.4 times slower than
       ideal phase sources), whose gap ramps drive one inv_1 pair each; OTA2's matched
       branches as nf devices; the whole-circuit decks integrate by Gear with the KLU solver,
       judged on balance_error at tt, 27 C (0.7368 trapezoidal, 0.7320 Gear, 0.7315 Gear
       and KLU; runs of 2026-12-24).
     - README's run table (each whole-circuit run's wall time); .ci/run prints its wall time;
       conv256's ``minutes = 30`` fails a longer run (30, not 15, since bq_ctrl runs in
       d_cosim: with any XSPICE instance ngspice lowers trtol to 1, which the decks set back
       to 3 with xtrtol; design-failure notes, d_cosim); power, with the routed counter on
       transistors, also 30: it runs bq_afe, then bq_ctrl fed bq_afe's bit stream, one after
       the other (about 11 minutes; one transient of both took 27 to 30).
   * - R11
     - The DAC's ratios held by series stacks tuned at tt: gain error 0.25 % at ss_cold,
       carry DNL -0.219 LSB.
     - high
     - branches as single devices of nf fingers of one finger width; output and dump
       cascoded.
     - project rows ``dac_gain_err`` (every corner), ``dac_carry_dnl`` (20 samples).
   * - R12
     - No cascodes on the DAC output and the S2D mirrors, VCM = 0.45 VDD: the chain's gain
       moves 0.5 % over the supply range.
     - high
     - cascoded DAC output and S2D mirrors; an S2D common mode that does not follow VDD.
     - project row ``chain_supply`` (≤ 0.05 %, every corner, -40 and 105 C).
   * - R13
     - PTAT loop offset 477 uV sigma against 150 uV.
     - high
     - the device group that sets it found by per-group mismatch runs and mended (bq_ptat).
     - project row ``ptat_offset_sigma`` (20 samples, sigma ≤ 150 uV).
   * - R14
     - A decision off a logic level near x2 = 0 (sdm_swing at ff_hot, and whole-circuit runs).
     - high
     - the cause was the simulator, not the circuit: the same deck at ff_hot, 105 C resolved
       x2 = -32.8 mV as a one and +21.0 mV as a zero at the default trapezoidal rule, and
       every decision with the sign of x2 under Gear and under trtol = 1; the latch's high
       side dipped at the reset edge only in the trapezoidal run. The whole-circuit decks
       integrate by Gear (R10); sdm_swing already did (design-failure notes, whole-circuit
       round).
     - the comparator bench clocked by bq_clkgen with an input stepping across zero at the
       reset edge (project row, every corner); conv_post's ``bad_bits`` voids count_error.
   * - R15
     - The swing figure took the largest waveform sample, spikes included.
     - low
     - ``x1_side_v``, ``x2_side_v`` are the settled values at the end of each integrating
       phase; ``x1_peak_v``, ``x2_peak_v`` printed apart.
     - tests/test_conv_post.py: a synthetic conversion with spikes.
   * - R16
     - A stalled chopper leaves OTA1's offset in the count with nothing to show it.
     - medium
     - conv256 counts the clocks on which CHOP did not toggle; the divider flipped within
       one sub-ns step of a few-fF latch node, mended with a dynamic master and a slave
       node of 200 fF (bq_clkgen); the clkgen bench runs at the default tolerance and checks
       CHOP on each of 106 clocks.
     - project row ``chop_missing`` = 0 (conv256, every corner, -40 and 105 C);
       tests/test_conv_post.py plants a stalled clock.
   * - R17
     - mod_offset and sdm_swing drove the phases from ideal sources.
     - low
     - the phases come from bq_clkgen.
     - the decks themselves.
   * - R18
     - The trim's target ignored the residue of the reads it takes.
     - high
     - target N mu_ideal(T0) plus the centre of the model's residue band.
     - tests/test_trim.py (a part 2 counts above and one 2 counts below mu_ideal, accepted
       without a step); locked row ``trim_residual`` on the model (the target's centre from
       model/reading.json, refit and checked by project row ``reading_current``).
   * - R19
     - The error budget did not close at 105 C (3.4 K against 3 K).
     - high
     - every term its own line; a fixed reading polynomial; chain_supply ≤ 0.05 %, S2D
       offset sigma ≤ 100 uV, chopped modulator offset sigma ≤ 100 uV.
     - project rows ``chain_supply``, ``ptat_offset_sigma``, ``s2d_offset_sigma``,
       ``mod_offset_on_sigma``; locked row ``trim_error`` (model_trim over 3 corners x 20
       samples x 3 supplies, read through the fixed f of model/reading.json), with the
       error's parts printed by model_trim (README, error budget).
   * - R20
     - The S2D's cascoded mirrors do not fit at 1.62 V, 105 C, code 63 with RL = 125 kohm.
     - high
     - RL chosen smaller, Vref scaled with it (mu unchanged).
     - project row ``s2d_headroom`` (≥ 50 mV, every corner, both ends, codes 0 and 63).
   * - R21
     - A host holding START only until DONE is low may lose a short START after RST_N.
     - high
     - the host holds START until BUSY is high; BUSY a pin.
     - locked row ``ctrl_bench``: the Icarus bench's START of one host cycle held only until
       BUSY right after RST_N.
   * - R22
     - The simulation budget did not add up; an integer count cannot judge an option change.
     - medium
     - a thread-minute ledger; option changes judged on ``balance_error``.
     - conv256 prints ``balance_error``; .ci/run prints its wall time; tests/test_conv_post.py
       (balance_error of the ideal loop is zero).
   * - R23
     - The locked limits lacked rows for the main function at typical, the other loops'
       stability and the logic.
     - high
     - locked rows count256_tt, ota2_pm_dm, ota2_pm_cm, ptat_loop_pm and the control's.
     - the rows themselves; ``ptat_loop`` bench for ptat_loop_pm; ``ctrl_test`` (Icarus) for
       ctrl_bench and ctrl_reset, ``ctrl_flow`` (OpenROAD, OpenSTA) for ctrl_route,
       ctrl_slack_slow and ctrl_slack_fast.
   * - case 1
     - A part trimmed at 1.8 V and used from 1.62 to 1.98 V: mirror VDS follows VDD.
     - high
     - cascodes in the chain; S2D common mode independent of VDD (as R12).
     - project row ``chain_supply``; locked row ``trim_error``: model_trim trims each part at
       1.8 V and reads it at 1.62, 1.8 and 1.98 V with the same code.
   * - case 2
     - OTA1's margin may differ between the P1 and the P2 networks.
     - medium
     - none needed: ota1_loop measures both networks in both chopper states.
     - locked rows ``ota1_pm_dm``, ``ota1_pm_cm``, on the extracted OTA1.
   * - case 3
     - The settling wait before counting has no length.
     - high
     - bq_ctrl holds LOOP_RST ≥ 32 clocks after START; bq_dac's low-bit line is buffered
       (a follower from the diode's cascode drain), so the input settles about 83 us after the
       ramp's start at tt rather than 233 us (design-failure notes, conv_ramp); the datasheet
       asks for the first START 200 us after power-up (120 us at ss, -40 C).
     - project row ``count_ramp`` (conv_ramp: START during the supply ramp, the count judged
       against 256 vin/vref of the same run with its input settled); locked row
       ``ctrl_bench`` (LOOP_RST held at least 32 clocks before every release); conv256
       voids count_error when its input moved over the conversion.
       Project row ``dac_line_pm`` (the buffer's loop, phase margin from a step's overshoot,
       at every corner, -40 and 105 C).
   * - case 4
     - DONE undefined between conversions: a trim read can take a stale COUNT.
     - high
     - DONE falls when START is accepted and rises once COUNT is valid; BUSY a pin.
     - locked row ``ctrl_bench``: DONE stays high until the next accepted START, COUNT stable
       while DONE is high, BUSY and DONE never both high.
   * - F1
     - ptat_start loaded bq_ptat with diodes; with its real loads bq_s2d's start-up drove
       IBIAS_AUX to 1.3 V, kicking G: 94 us at ss_cold.
     - high
     - IBIAS_AUX through a second mirror pair.
     - ptat_start with its real loads; ``[[fault]]`` aux_on_gate_line.patch.
