# Design failures

Each failure met while building the first cut, with its cause and its fix, a few lines each.

## Sizing tables: gm, gds and cgg constant over a sweep
Cause: sizing/sizing.py swept every L in one ngspice run with `alterparam` and `reset`; the
reset drops the list of saved device parameters, so after the first L the @m[gm], [gds] and
[cgg] vectors held one operating point's values and gm/ID came out as gm(1.8 V)/ID.
Fix: the deck names the saved parameters again after each reset; the tables were rebuilt
and a spot check (L 1 um, VDS 0.4 V, tt: gm/ID 28 at VGS 0.1 V falling to 0.73 at 1.8 V)
reads as a MOS curve should.

## Standard-threshold switches do not conduct near 1 V at ss_cold
Cause: pfet_01v8 needs |VGS| of about 1.2 V (gm/ID 10, L 2 um: 1.33 V) at ss_cold, and
nfet_01v8 about 0.75 V; with VDD = 1.62 V a transmission gate of them leaves a band near
1.0 V where neither side is on, and the modulator's inputs (VINP about 1.0 V, VREFP
1.225 V) sit in it.
Fix: bq_sdm's switches are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt (the
tables were extended to the low-threshold devices, from L 0.5 um where they have models).

## The first decision after the loop reset is metastable
Cause: LOOP_RST leaves x2 = 0, and the comparator fires on the next P1 with no input;
releasing its latch preset in that P1 lets a random StrongARM decision through, so the
first integration, and the count's deterministic residue, became random.
Fix: bq_sdm holds the comparator preset (RSTX) from LOOP_RST until the first P2 after it
falls, so the first integration always uses b = 0 and the first counted decision sees
x2 = ±Vref/8.

## conv256 stopped on a control-language error
Cause: the deck echoed `$&trim`, but a .param is not a vector in ngspice's control
language; every run ended with "no such variable" before the post-processor ran.
Fix: the line was removed (the run folder's name carries the trim code).

## The loop reset pulled VCM to 0.1 V
Cause: the first LOOP_RST tied both the summing nodes and the OTA outputs to VCM. Until an
OTA's switched-capacitor CMFB had settled, its outputs sank current into VCM, a 297 kohm
divider, which sat at 0.1 .. 0.5 V through the reset; the integrators then started from a
common-mode transient (0.5 V excursions a side in sdm_swing, tt, 2026-12-23).
Fix, second try: unity feedback (each output shorted to its summing node) left the common
mode at 0.57 V, where the NMOS pair's tail leaves saturation. Third: the summing nodes to VCM
and each OTA's outputs shorted together: no differential charge on the feedback caps, and
the output CM is the CMFB's own.

## The CMFB takes some 20 clocks from the operating point
Cause: the operating point leaves the OTAs' CMFB node where the SC loop must walk it back a
fraction Cs/(Cs + Cc) a clock; outputs started near 0 V and reached VCMO after about
40 us (sdm_swing, tt). A conversion started 7 us after power-up began in that transient.
Fix: the benches hold LOOP_RST 40 clocks or more (sdm_swing 81 us, conv256 and power
101 us, which also covers the PTAT's start); bq_ctrl's settling wait must cover it too
(second review case 3: at least 32 clocks, in signoff/pending).

## The clock generator's delay line made the whole circuit 40 times slower to simulate
Cause: bq_clkgen's first cut built its gaps from a line of 80 delay cells; each edge runs
through the line, and 30 us of conv256 took 3.2 min against 5 s with ideal phases (tt).
A 256-clock conversion would have taken about an hour.
Fix: see the clock generator's entry below; mod_offset and sdm_swing drive the phases
from the bench with the clock generator's timing, as neither depends on more than the edges.
Fix (clock generator): the line was cut to 33 cells (28 cells of gap, 5.4 ns at ff_hot,
-40 C against the 5 ns of row clk_nonoverlap; 26 cells gave 4.96 ns there).

## PTAT generator (bq_ptat)
- Regenerative gate node: the second stage's sink was biased from G, a positive local loop;
  the loop latched and relaxation-oscillated. Fix: the amplifier's bias comes from a
  VDD-referenced leg.
- A folded-cascode loop amplifier latched: its tail and PMOS sources had 20 % margin and
  the input pair took all the fold current. Fix: a two-stage amplifier instead.
- Start-up held off during the ramp: its sense node floated to about 0.48 V by coupling.
  Fix: a weak fixed pull-up on that node and a stronger sense device.
- A slow bias leg (L 20 um mirrors, 10 us to charge) let G run free after release. Fix:
  L 4 um mirrors.
- Overshoot and slow recovery after the ramp: the amplifier's internal nodes were pumped far
  from balance. Fix: the start-up ties them to G, so the amplifier starts balanced; the
  amplifier's pull-down on G is enabled only after release.
- The start-up could rest half-on at its own release threshold (a DC state that the
  operating point found in one mismatch sample). Fix: hysteresis and a lower threshold.
- The first start-up fault patch did not fail ptat_settle: the amplifier's pull-down on G
  started the core anyway. Fix: that pull-down is gated by the start-up; the patch ties all
  four start-up switch gates to VSS.
- Bench traps: the trapezoidal rule rang in the ammeter current and gave a false settling
  (Gear in ptat_start); an operating point at VDD = 0 with nodesets failed (a `uic`
  transient instead); the default reltol of 1e-3 gave ±54 uV on the offset fit (1e-6 in the
  offset benches).
- Kit trap: nfet_01v8 W 0.42 L 20 gives NaN (ss_cold, -40 C); W >= 0.5 is used.

## DAC and single-to-differential stage (bq_dac, bq_s2d)
- The M-2M ladder lost about 1.2 % a level (series-parallel equivalence is not exact in the
  model), so the carry DNL was +0.67 LSB. Fix: correction stacks in parallel with the first
  four series elements, tuned at tt; the DNL shifts at the other corners (dac_gain misses
  at ss_cold and ff_hot: signoff/pending).
- The S2D's NMOS sink sat in its knee at VINN 0.47 V (105 C) with gm/ID 5: -0.9 % drift.
  Fix: NMOS at gm/ID 6 .. 7 and a longer PMOS stack; the systematic intercept fell from
  636 to 235 uV.
- The architecture's S2D input, a PMOS diode at about VDD - 0.7 V, cannot work here:
  pfet_01v8 needs |VGS| 1.43 V at gm/ID 5 (tt) and 1.54 V at ss_cold, which leaves the
  diode 0.08 V. Fix: the input is a PMOS mirror whose gate an NMOS follower drives.

## OTAs (bq_ota1, bq_ota2)
- Mirror ratio lost to the model's W binning: a W 8 source mirrored from a W 1.78 diode gave
  1.34 uA instead of 2.1 uA and starved the folding node. Fix: every mirror of equal unit
  devices, each its own instance.
- nfet_01v8 W 0.42, L 20 stops at ss ("Pclm is not positive"). Fix: W 0.5.
- The loop bench's operating point fell on a false branch (CMFB node at -0.72 V). Fix:
  .nodeset on IBIAS and the CMFB node, more gmin steps.
- ngspice's `if $x eq word` does not compare strings: every case ran the same state. Fix:
  numeric loop variables.
- A gain-10 servo at +-0.2 V a side did not converge and gave 164 dB. Fix: the outputs held
  through 1e15 H and the source currents nulled by input and CM servos.
- DC gain read as Vod/Vid in the injection run carried the injected voltage. Fix:
  gain = T / beta.
- DM margin 43.6 deg at VCMI 0.9 V, ss, -40 C: the input chopper's transmission gates are
  between both thresholds (460 kohm). Fix: VCMI <= 0.85 V at 1.62 V as the interface's
  limit (bq_sdm's VCM is 0.45 VDD: 0.73 V there).
- CMFB switch charge injection put the output CM 18 .. 24 mV high. Fix: W 0.42 switches
  (+9 .. 14 mV).
- A 3.55 um MIM unit is 27.4 fF, not 25 fF (the kit adds 0.15 um to each side). Fix: side
  = sqrt(C / 2 fF/um2) - 0.15 um = 3.385 um.

## Comparator and clock generator (bq_cmp, bq_clkgen)
- Comparator memory over 1 mV: the SR latch hung straight on the StrongARM outputs and
  loaded them by an amount that depended on Q/QB, so 1 mV decisions followed the previous
  bit. Fix: two inverters a side between the StrongARM and the latch.
- 1 mV decisions set by time-step error: at the default reltol (about 1.8 mV on a 1.8 V
  node) the result moved with the step. Fix: reltol 1e-5 in cmp_dec.
- Comparator leakage: PMOS at L 0.15 um leak about 20 nA/um at ff_hot (0.42 uA against a
  0.5 uA budget at 105 C). Fix: every PMOS at L 0.25 um (0.048 uA).
- CHOP stopped toggling at tt, 105 C in the clkgen bench: at the default reltol one 0.8 ns
  step crossed the flop's clock edge with both of its transmission gates on. Fix: reltol
  1e-4 in clkgen (a 0.05 ns max-step run toggles correctly). The whole-circuit decks keep
  the default reltol for run time: a stalled CHOP there would cost at most a chopping
  cycle, not a count; it is listed as a check still to add.
- The clkgen bench took over 15 minutes: a 0.1 ns print step capped the step. Fix: 10 ns.
- rst_ok could not catch a missing RST device (the StrongARM settled to Q = 0 at zero input
  anyway). Fix: the bench holds RST through a +100 mV decision.
- dlygate4sd3_1 rejected for the delay line: at ss, -40 C its model draws about 18 nA a cell
  at rest; clkdlybuf4s50_1 is used (about 45 nA per ns of delay).
