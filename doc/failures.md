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

# Corners, mismatch and layout round

Each failure met while closing the corners and drawing OTA1 (runs of 2026-12-24, `signoff sim
signoff/bisque.toml BENCH --corner C`), with its cause and fix.

## Long devices with no model
Cause: the kit's continuous model set, which signoff loads, stops at L 20.2 um; bq_dac's
first fingered branches at L 40 .. 100 gave "could not find a valid modelname".
Fix: L ≤ 20 um everywhere.

## A W 0.42 finger fails the model's bins
Cause: with nf, W/nf sits on a bin edge at W 0.42 um.
Fix: DAC fingers W 0.45 um.

## Fingered DAC branches lost their ratio at the corners
Cause: the kit's corner shift of the threshold (delvto) uses the instance's total w, so
branches of one finger width but different nf moved apart: +0.27 % at ss_cold.
Fix: w is the finger width and the count is m = N with mult = N: one instance a branch,
one mismatch draw scaled by the whole area (AGAUSS/sqrt(l w mult) in the kit's model), and
the same corner shift for every branch.

## The DAC's cascode bias had a zero state
Cause: the cascodes' gate VB came from a fold whose own cascode needed VB.
Fix: the fold's cascode (MCT) is gated from IIN.

## DAC mirror gds at 0.25 V
Cause: a mirror drain at 0.25 V has gds/ID of about 0.12 /V: 0.13 % gain error at code 0.
Fix: cascodes biased so that the bottom devices sit at 0.4 V.

## PTAT offset: larger devices broke the start-up row
Cause: ptat_offset_sigma is set by the pnp pair (kit Is and xti mismatch, 338 uV), the loop
amplifier's pair (170 uV) and the mirror (120 uV), found by switching each group's mismatch
off in turn. 16 pnp units a device gave 258 uV but settle times of 50 .. 77 us at 105 C;
with stacked mirrors, 168 uV and a 39 deg loop that rang (75 us); with more compensation,
77 .. 90 deg but 59 .. 124 us.
Fix: none yet. The first-cut core stays, so row 4 holds; the row is pending with these three
attempts.

## The delay line's cost
Cause: a standard delay cell gives only about 0.25 ns at ff_hot, -40 C, so 5 ns of gap
needs 20 or more cells, and every cell's edge costs Newton iterations in every whole-circuit
run.
Fix: five clkdlybuf4s50_1 stages, each into one MIM capacitor (200 fF for the lag stage,
350 fF for the gap stages): 5.67 ns at ff_hot, -40 C.

## The chopper divider loses toggles in the whole circuit
Cause: in a transient with 50 ns steps at ngspice's default tolerance the divide-by-2 loses
toggles (conv256 at tt: 20 .. 24 of 257 clocks); the clock generator's own bench runs at
reltol 1e-4 and saw none. In the divider alone over 100 clocks the same loss appears at the
default tolerance (tt 11, ss_cold 5, ff_hot 6) and vanishes at reltol 1e-4 or trtol 1, each
of which doubles the whole circuit's run time.
Attempts: the dfrtp clocked from the capacitor-loaded tap; a clkbuf_1 before its clock; its
D through a delay cell; a dfrbp with D from Q_N; the flop clocked by P2DB; a divider of two
latches open in disjoint windows (master in P2, slave from the flop tap to the line's end).
Each still loses toggles at the default tolerance.
Fix: none yet; project row chop_missing pending with its figure.

## The bit latch flipped during P2
Cause: in sdm_swing (ff_hot, mu 0.80) BS flipped between two time points 35 ns apart with
the StrongARM reset, RST low and no input at the latch; the nodes rang by ±10 mV from step
to step, the trapezoidal rule's ringing.
Fix: sdm_swing runs Gear integration. conv256 keeps the default (its tt run had no bit off
a level; Gear would take it past its 10-minute budget).

## Layout: dummies counted by LVS
Cause: pair dummies with drain and source on FA and gate on VSS count as devices (30 in the
layout against 28).
Fix: dummies on their own diffusion, gate, drain and source on the rail.

## Layout: ring contacts, MIM spacing
Cause: contacts of the guard rings' two sides overlapped at the corners (licon.1, licon.2);
MIM units 1.4 um apart broke capm.2b and Magic's capm.11.
Fix: contacts clear of the corners; unit pitch 3.385 + 1.7 um, top-plate landing 1.75 um off.

## Layout: phase margin lost to the folding nodes' wiring
Cause: tracks in name order put FA beside FB, GA beside GB and OUTN beside OUTP (17 .. 26 fF
of differential coupling), and long runs to the trunks: pm_dm 52.9 deg at ss_cold, -40 C
against 66.9 on the schematic. Runs on copies of the extraction showed FA/FB's wiring to be
the cost (without it, 66.3 deg).
Fix: shields and free tracks beside the folding and gate nets, rows aligned to the trunks,
the input-chopper halves beside a one-row pair: 58.3 deg. What is left is FA/FB's capacitance
to ground from the wide L 4 source rows, about 0.25 deg a fF.

# Whole-circuit round

Failures met while bringing the whole-circuit runs inside their budget and closing the
conversion's corners (runs of 2026-12-24 from 15:30 UTC on this machine, one thread each).

## Wrong and flipped decisions in conv256 were the trapezoidal rule's
Cause: conv256 at ff_hot, 105 C (clean-clone CI run) had 12 decisions off a logic level. The
same deck cut at 86 us and rerun with the comparator's nodes saved showed, at the default
trapezoidal integration, the StrongARM resolving x2 = -32.8 mV as a one at 82.51 us and
x2 = +21.0 mV as a zero at 66.51 us, its nodes ringing by ±40 mV from step to step, and at
83.50 us the latched high side dipping to 0.41 V as CMPCLK fell, which reset the SR latch
during P2. The same deck with `.option method=gear`, and with `.option trtol=1`, resolved
all 12 decisions of 62 .. 86 us with the sign of x2 and no high side dipped below 1.97 V at
any reset edge. The decisions were wrong in the simulation, not in the circuit: the latch
regenerates in about 1 ns and the trapezoidal rule stepped over it with 0.4 ns steps and
let it ring. The disturbance of OTA2's output at P1's rising edge (the comparator's kickback and
the phase switching together: 9 .. 33 mV differential, about 155 mV common mode in the Gear
run) is gone 300 ns later: x2 returns to its value before the edge within 0.01 mV at each
of the 12 decisions, so it moves no charge on Cf2.
Cost: with the clock generator as built, Gear took a 101 us slice at tt from 136 s to
258 s (83 k Newton iterations against 49 k); with ideal phase sources it took 58 s against
57 s. The clock generator's switching, not the modulator, is what Gear makes dear.
Fix: see the next note (a leaner clock generator), then the whole-circuit decks run Gear.

## The clock generator set the whole circuit's cost, and its divider flipped in one step
Cause: bq_clkgen was 182 of the whole circuit's 589 transistors, each node switching every
clock; a 101 us slice of conv256 at tt took 136 s with it and 57 s with ideal phase sources.
Its chopper divider's slave latch flipped 12 times in 200 us of the cell alone at tt while its
window was closed, each inside one accepted step of 0.34 .. 0.57 ns just after the clock's
breakpoint: with storage nodes of a few fF both states satisfy the step's equations, Newton
took the other one and the truncation test at trtol 7 accepted it.
Attempts on the way (gap stage, each at ff_hot): nor4_1 into 350 fF, 4.39 ns; nand4_1 slow
fall into 350 fF, 1.7 ns and CHOP crossing after P1; nor3_1 into 350 fF, 3.64 ns; nor2_1 with
nand2 gating into 548 fF, 3.84 ns; one shared delayed clock, -0.2 .. 0.4 ns.
Fix: 62 transistors: a nor3_1 a phase (clock, EN, the other phase's D) into 518 fF of MIM sets
the gap (5.43 ns at ff_hot, 105 C; 22.0 ns at ss_cold, -40 C), a chain of four inv_1 gives B,
phase, DB and D in order; the divider's master is dynamic (einvp_1 on 50 fF, one solution at
every instant) and its slave (mux2i_1) carries 200 fF, about 2 ns of slew, so no sub-ns step
can carry it across. The slice now takes 51.6 s against 43.6 s with ideal sources, and CHOP
toggles on every clock in the clkgen bench (106 of 106), which now runs at the default
tolerance. The bench gives chop_ok = 0 on the old cell (102 and 90 of 106 toggles).
Still open: at ff, -40 C the slice takes 142 s, with 9.3 Newton iterations a step against
5.7 elsewhere; halving the gap capacitors changed nothing, the cause is not found.

## PTAT offset and supply (bq_ptat, bq_s2d)
- ptat_start began from a pre-charged core: with uic, ngspice takes the nodesets as the
  initial state; from zero the first cut settled in up to 59.7 us (ss_cold, 105 C). Fix:
  .ic at 0 V in the deck.
- pfet_01v8_lvt W 0.42 L 20 stops Newton at -40 C; ptat_offset then used a transient
  operating point 40 mV off balance and printed a false 65 mV intercept. Fix: W 0.5,
  temperature sweeps outward from 27 C, and a balance check that withholds the figure.
- chain_supply took three separate operating points, and at -40 C the DAC's fold landed on
  another solution at 1.98 V (+3 %). Fix: one DC sweep of VDD.
- The offset attempts, in order: a 1 : 64 core alone, 211 uV (the output mirror's drift is a
  gain drift and does not shrink with dVBE); a degenerated lvt mirror, 125 .. 130 uV but up
  to 102 us of settling (amplifier bias from VDD, unity gain 9.6 .. 46 kHz over corners); bias
  from the core, settling 52 us but stage 1 out of headroom at 1.62 V, -40 C (chain_supply
  0.24 .. 0.79 %), mended by doubling the load and M5; a start-up that engaged only above
  1.5 V, mended by an lvt pull-up and a stronger MS1; an lvt load left the start-up half on
  at ff_hot, 105 C and was dropped; 3 : 192 units, 137 to 116 uV; Cc 9.5 pF gave 42.9 deg at
  the ss_m40_162_rclow crossing, 10.1 pF gives 45.2 deg.
- The S2D's longer mirrors (three series L 20 devices a branch) rang its IIN loop (40 %
  overshoot on a 10 % step). Fix: 200 kohm in series with its compensation capacitor; 7.3 %.
- Cost: bq_ptat now draws 6.45 uA of its own at tt (architecture: 3.0 uA). Halving stage 2
  gave 44.5 deg and chain_supply on the other solution branch; a three-device pull-up gave
  ptat_settle 52.8 us. Pending as ptat_current.

## The chopped modulator offset (bq_sdm, bq_ota1, bq_clkgen)
- mod_offset released the loop reset at 7 us, while OTA1's output common mode was still
  0.3 .. 0.7 V below VCM; the floating summing nodes followed it through Cf1 and stayed at
  1.05 V. Fix: LOOP_RST held 20 clocks (summing nodes at 0.795 V), and a 16-clock window
  of whole chop periods read in the same chop state at both ends.
- bq_ota2's output common mode sat 16 mV above VCMO (CMC 15.7 mV above IBIAS at tt): three
  sink units a side against the IBIAS diode's four. Fix: four units; 0.4 mV at tt.
- Attempts on mod_offset_on_sigma (runs on sample 2 with ideal CHOP edges, baseline 720 uV,
  old clock generator): bench mended as above, 1311 to 861 uV over 20 samples; OTA1's input
  chopper W 2 to 0.42 um in the extracted netlist, 785 uV (channel charge is not the
  mechanism); CHOP and CHOPB both low for 2 ns at each swap, 534 uV, both high for 2 ns,
  1935 uV (the folding-node chopper then floats). With ideal OTA1 input choppers the offset
  falls to 254 uV; ideal folding and sink choppers or ideal summing-node switches change
  nothing. About 470 uV is the input chopper's swap, about 260 uV is not chopped (cause
  not found).
- On the new clock generator CHOPB was a nand2 and CHOP an inverter after it, so at every
  other swap both were high for a gate delay: 20 samples at tt gave 386 uV sigma and a mean
  of +1950 uV. Fix: CHOP and CHOPB from two cross-coupled nor2_1 (break before make):
  272 uV sigma, mean +642 uV (`signoff sim signoff/bisque.toml mod_offset --corner tt
  --samples 20`, 2026-12-24 18:40 UTC). Still 2.7 times the 100 uV line; pending.
- Not the simulator: mod_offset's deck integrates by the trapezoidal rule at ngspice's
  trtol 7. Rerun by Gear, and by Gear at trtol 1, on the CI run's folders of 2026-12-25
  08:38 UTC (ngspice runs in /tmp, 09:45 UTC): sample 2 gave 565.9, 565.6 and 584.8 uV,
  sample 3 1161.7, 1036.7 and 1047.7 uV. The residual is the circuit's.

## conv256 at ff_hot, -40 C runs out of its 15 minutes under CI's load
Cause: at ff, -40 C a 101 us slice needs 98.8 k Newton iterations against 36 k at tt (8.2
a step against 5); with ideal phase sources it still needs 60.7 k, and the modulator alone
(ideal front end and phases) 61.7 k, of which the comparator is about 9 k. The clock
generator's share at that corner (38 k) is mostly its phase chains driving the switches,
not the divider (3 k). In signoff sim the run took 12.0 and 13.5 minutes; in the clean-clone
CI run of 2026-12-24 18:58 UTC, with eight heavy runs side by side, conv256 at tt took
10.1 minutes and the ff_hot, -40 C run hit its 15-minute limit.
Tried: a 200 ns step cap (4 % fewer iterations, not kept); the PTAT's 195 pnp units as two
instances of m = 3 and m = 192 (11 % faster side by side, not kept: the architecture keeps
the pnp units as separate instances).
In the second clean-clone run (19:30 UTC) the same point finished in 873 s of its 900, and
a later CI run on record failed after 1750 s.
Cause found (101 us slices at ff, -40 C with an ideal front end, 2026-12-24): the gap
stages. Each nor3_1 charges 518 fF in about 18 ns (10 to 90 %), and that ramp crossed the
threshold of the first inverter of the phase chain, which drives the switch lines; the slice
took 104 k iterations, 69 k with the gap capacitors removed, and 60 k with ideal phases.
Slower or faster ideal phase edges (0.3 to 3 ns), staggered ideal phases, VCVS buffers
between the cell and the switches (91 k) and `.option maxord=1` (153 k) did not account
for it; Newton never hit its 10-iteration limit (itl4 = 100 gave the same count).
Fix: a pair of inv_1 between each gap node and its chain (89 k; four inv_1 of 100 fF
instead of the capacitor, 79 k, gave only 2.2 ns of gap at ff_hot, 105 C). clk_nonoverlap
5.6 ns at ff_hot, 105 C (signoff sim clkgen, every point, 2026-12-24). bq_ota2's unit rows
became one nf device a branch (78 to 40 transistors, the architecture's rule). With both, a
101 us slice at ff, -40 C with the whole front end took 90 k iterations (101 k before) and
114.5 s alone on the machine (116 s beside seven other runs: side-by-side load is not what
costs); the whole conv256 run at ff_hot, -40 C took 14.0 minutes (signoff sim conv256, all
seven points side by side, 2026-12-24 22:32 .. 22:46 UTC), against 14.9 before.
Not kept: `.option rshunt=1e12` (92 k), maxord 3 and 4 (101 k, 112 k), inv_1 loads of 20 and
50 fF on the cell's inner nodes (more iterations in the cell alone), a sharpening pair after
the divider's slave, its slave capacitor halved (no change), a comparator tail of W 0.42,
L 1 (87 k, 4 %: it would undo the tail's role as a switch well below the pair's resistance).
Still open: the run sits a minute inside its 15-minute limit; the cell alone costs about
70 k iterations a 101 us slice at every corner, so whatever switches beside it pays that.

## OTA1's tail in the triode region at ss_cold (int1_swing)
Cause: the modulator's VCM is 0.45 VDD, 0.73 V at 1.62 V, and OTA1's nfet_01v8 pair needs
VGS of about 0.69 V there, so the tail sat at 40 mV (operating point at ss_cold, -40 C). The
tail lost current, the SC CMFB raised CMC so that the sinks took the difference, and the
output common mode stood 84 mV above VCM, which int1_swing (excursion a side from VCM)
counts in full: 0.2355 V at ss_cold, mu 0.80.
Fix: the pair is nfet_01v8_lvt (layout: LVTN over the pair's string; drc, lvs, pex and the
layout fault pass under signoff/bq_ota1.toml). sdm_swing at ss_cold, mu 0.80 on the
extracted netlist with the lvt pair: x1 0.1635 V a side, output CM 20 mV above VCM (was 89);
x2 0.2232 V. With OTA2's pair lvt too, x2 gave 0.2279 V, so OTA2 keeps nfet_01v8.
int2_swing: x2's common mode was within 26 mV; its differential range at ss_cold, mu 0.80
(-0.06 .. +0.43 V) was three times tt's (-0.06 .. +0.14 V). Attempts: OTA2's fourth sink
unit, 5 ns steps, lvt input pairs.
Result: sdm_swing at every point (signoff sim, 2026-12-24 22:53 UTC) with the lvt pair, the
clock generator's sharpening pairs, OTA2's nf devices and the comparator's state guard
(below) together: int1_swing 0.1406 V (ff_hot, mu 0.80), int2_swing 0.1102 V (ss_cold,
mu 0.80), both met. Which of the last three changes narrowed x2 was not isolated (no run
with one of them left out).

## The comparator's bit latch flipped in one step at P2's edge (conv256, -40 C)
Cause: with the sharper phase edges (the gap stages' inv_1 pairs), conv256 at tt, -40 C and
ss_cold, -40 C gave 2 and 3 decisions off a logic level. In a rerun of tt, -40 C with the
latch's nodes saved, at 323.516 us BS fell from 1.80 to 0.12 V and BSB rose to 1.48 V within
one accepted step of 0.37 ns, in which P2B fell from 0.73 to 0.07 V and P2 and P2D rose,
with the StrongARM in reset (XB 1.77, YB 1.83 V) and RST at 0 V: nothing drove the latch.
Its nodes carried a few fF, so both states satisfied that step's equations and Newton took
the other one, as the divider's slave did before.
Fix: 55 fF of MIM on Q and QB (about 2.5 ns of slew through the 0.84 um stacks), so no step
across the phase edges can carry the bit over.

# Model, control and flow round

## The chain's operating point from DC: other branches
Cause: the model first took the PTAT-DAC-S2D chain's Vin from DC analyses (an operating point
with the core's nodesets, then DC sweeps of temperature, supply and code). bq_ptat is
self-biased with a start-up latch that has hysteresis, so DC has more than one solution:
fresh operating points at -40 C or 1.8 V landed at 0.30 V where the transient gives 0.2848 V
(tt sample 1), or in the zero state; temperature sweeps of 2.5 K steps jumped between
branches (0.36 V to 0.15 mV and back) and ran gmin stepping at nearly every point (minutes
a sweep); a code step of 32 at once dropped the core to its zero state. A pseudo-transient
operating point (optran) did the same at 1.8 V.
Fix: the chain is run as the product starts: a transient from a 10 us supply ramp at each
temperature and supply (0.6 ms, where the DAC's low-bit line has settled; a run whose Vin
still moves by 0.02 % in its last 100 us fails), eleven of them in 9 s. Only the code runs
stay DC: an operating point at 27 C seeded with every node of the settled transient, checked
against it to 0.02 %, then the code written.

## The DAC's code steps are not the sum of its bits
Cause: with Vin at code 0 and each bit alone, superposition misses code 63 by 0.069 % and
codes 15, 31, 47 by 0.05 .. 0.16 LSB (tt, no mismatch): the bits share nodes, and a bit's
current moves with the others'. A quadratic in the summed current did not fit (0.017 %).
First fix, failed: each code the trim writes run as an operating point from code 32's
(ngspice alter, then op). From code 32, code 31 (every bit flipped) fell to the core's zero
state: Vin 13 uV (tt sample 6, model_trim of 2026-12-25 02:08 UTC), and the trim, reading
nothing, stepped back; six of 60 parts gave residuals of 0.25 to 100 %.
Second fix, failed: a 40 us transient from code 32's settled state with the new code: the
bits' cascode source nodes carry nA and settle in about 250 us (tt sample 1, code 39: 0.3540
V at 50 us, 0.36284 at 100 us, 0.363935 at 200 us, 0.363943 V from 300 us on).
Fix: the same transient over 400 us, read at its end and checked to move under 0.002 % in
its last 100 us and to lie within 3 % of the DAC's law (about 1 s a code).

## The comparator's threshold is a band
Cause: the model's first comparator run (a staircase of 1 mV steps over +-20 mV, one level a
clock) found no threshold for tt sample 4: near it the latch repeated or alternated its
decisions (1 1 0 0 0 1 1 1 0 0 0 0 1 1 1 ...) over most of the span, as its nodes keep some
charge through reset.
Fix: +-60 mV in 2 mV steps; the threshold going up is the level from which every decision is
a one, going down the level from which every decision is a zero; the model takes their mean
as the offset and their distance as the hysteresis. Not mended in bq_cmp: in the loop x2
moves by tens of mV a clock and the rows on the comparator are met.

## d_cosim doubles the whole circuit's time points
Cause: with bq_ctrl in Icarus through d_cosim, a 40 us slice of conv256 took 91 s against 42 s
(tt, one thread). A lone adc_bridge on a node that never moves gave the same count of time
points (2380 against 1032 in 12 us). The first reading (KLU and trtol made no difference) was
wrong about trtol: with any XSPICE 'A' instance ngspice sets trtol to 1 for the whole circuit
when the analysis starts (ngspice source, src/spicelib/analysis/cktdojob.c, CKTdoJob:
"Reducing trtol to 1 for xspice 'A' devices", which every whole-circuit run.log prints), so
.option trtol is overridden and only the control variable xtrtol reaches it. A small deck
without event instances at trtol 1 takes exactly the time points of the same deck with a lone
adc_bridge (1444 against 830 at trtol 7).
Attempts on a 120 us slice of conv256 at tt (22 decisions from 76.5 us; ngspice runs in /tmp
of 2026-12-25): xtrtol 7, 0.49 times the time, but at 84.5 us one decision went against
x2 = -1.8 mV and the loop differed for about 6 us; xtrtol 2, 0.79 times, the decisions as
at trtol 1; xtrtol 3, 0.66 times (92 s against 139 s), the decisions as at trtol 1, Vin within
0.007 mV and the integrators within 0.03 mV, edges within 0.4 ns.
Fix: `set xtrtol=3` in conv_ctrl.inc (conv256, conv_ramp, conv4096, model_match). Checked at
two corners (signoff sim signoff/bisque.toml conv256 --corner ss_cold,ff_hot --at temp=-40,
2026-12-25 08:24 UTC): count 120 at both as in the CI run of 03:54 UTC, count_error 0.9647
and 0.7564 against 0.9651 and 0.7590, balance_error 0.218 and 0.358 against 0.219 and 0.363,
in 551 and 634 s (two runs at once) against 21.5 and 20.9 min in that CI run. The decks
without XSPICE (power, sdm_swing, mod_offset and the block benches) run at ngspice's trtol 7;
the Gear and KLU checks of the whole-circuit round were made there too, before d_cosim.
At trtol 7 a decision can go against x2 of about 2 mV, as above: in sdm_swing and mod_offset
that moves a swing or an offset by a decision's worth, not a row's verdict.

## A START during the supply ramp converts a rising input (conv_ramp)
Cause: conv_ramp (clean-clone CI run, 2026-12-25 03:54 UTC, tt, 27 C) raises START at 5 us
of a 10 us supply ramp; bq_ctrl releases the loop 32 clocks after accepting it, at 75.5 us,
while bq_dac's low-bit line (about 280 pF of W 16 L 20 gates fed by the 200 nA fold) is still
starting: Vin 0.333 V at 80 us, 0.350 V at 150 us, settled at 0.3636 V from about 300 us. The
input moved 7.4 % over the conversion and the count came out 152 against 154 settled.
Not mended (one attempt, as built): a longer wait on every conversion would lengthen every
whole-circuit run by as much; the fix belongs in bq_dac (a start-up current into the low-bit
line) or in a power-up wait of bq_ctrl. The datasheet asks for the first START 1 ms after
power-up (measured at tt only).
Second attempt, by analysis (2026-12-25): a start-up current into the low-bit line would not
do. The line's last approach is small-signal: its gate capacitance (about 280 pF) against the
diode's gm (gm/ID 25 at 200 nA, 5 uS) is a time constant of about 56 us, of the order of the
tail seen (0.350 V at 150 us, 0.3636 V by 300 us). A start-up current shortens the
large-signal part only, and conv_post's 0.1 % limit on the drift needs the tail run out
before the release. The remedy is a buffered low-bit line (its gates driven by an amplifier,
not by the diode) or a smaller one, which the carry DNL (dac_carry_dnl) sets; or a power-up
wait in bq_ctrl of about 1 ms after RST_N, which every whole-circuit run would then simulate.
Not mended.
Third attempt (2026-12-25), a buffered low-bit line: the fold's 200 nA goes into the
cascode's drain GD, and an lvt source follower (MBF, about 2 uA) drives the line from GD
against a diode load (MBS), with 11 pF at GD as the loop's dominant pole. The second attempt's
analysis was off: the line is about 120 pF (weak-inversion gate capacitance), not 280 pF, so
its tail was about 24 us, and most of the delay was the line's slow charge (GS 0.165 to
0.33 V from 52 to 115 us). Chain runs (bq_ptat, bq_dac, bq_s2d from a 10 us supply ramp,
every node at zero, Gear; ngspice in /tmp, 2026-12-25), time to Vin within 0.1 % of its value
at 500 us, before and after: tt 27 C 1.8 V 233.5 and 84.4 us; ss -40 C 1.62 V 333.1 and
115.1 us; ff 105 C 1.98 V 169.0 and 65.9 us; tt at code 63 245.4 and 87.7 us. The chain's
current itself appears only at about 52 us (the PTAT's start). conv_ramp
(signoff sim signoff/bisque.toml conv_ramp --corner tt, 2026-12-25 12:55 UTC): the input moved
0.050 % over the conversion, count 153, count_error 0.19: count_ramp met at tt. Cost: 1.9 uA
more at tt (3.7 uA with MBS as finally sized, below: power total_uw 56.33 against 49.61,
signoff sim ... power --corner tt, 2026-12-25 13:44 UTC); dac_gain_err 0.080 to 0.090 % at tt, 0.093 to 0.107 at ss_cold, 0.035 to 0.075
at ff_hot (GD sits a follower's VGS above the line, so MTDC's drain and MPSC's headroom moved;
limit 0.2 %); chain_supply, s2d_headroom, ptat_settle unchanged. Tried on the way and not
taken: a fixed 1 uA sink under the follower with a series 2 Mohm and 2.9 pF at GD oscillated
(period about 37 us, GS 0.19 to 0.69 V): the resistor left GD resistive where the follower's
gate and node NS add poles, and the fixed sink discharged the line at 7 mV/us while GD wound
up on the capacitor; a diode load with 0.57 Mohm in series with 2.9 or 7.2 pF oscillated at
about 110 kHz; a plain 7.2 pF rang (+-0.1 %, 12 us period, 94 us to settle), 29 pF was slow
(143 us); a 4 uA follower with 4 pF left the low bits off (Vin 0.335 against 0.364 V).
Stability was first checked only by a 10 fC kick into GS (it died out at tt, ss -40 C and
ff 105 C). The bench that came with the buffer, dac_line (a 5 nA step into GD, phase margin
of a two-pole loop from the line's overshoot; project row dac_line_pm at least 45 deg), read
43.6 deg at tt, 105 C and 39.3 deg at ff_hot, 105 C (overshoot 29.8 %): at 105 C MBS carries
less (2 uA at ff) and the line's pole falls. CBZ 16 pF gave 58 deg there but the input then
drifted 0.313 % over conv_ramp's conversion (no count_error); 13.4 pF with MBS W 120 57 deg.
Fix: CBZ stays 11 pF and MBS doubles to W 160 (3.7 uA at tt): dac_line at every corner,
-40 and 105 C, 52.7 deg worst (ff_hot, 105 C), signoff sim signoff/bisque.toml dac_line,
2026-12-25; MPSC keeps 74 mV at ss, 1.62 V, -40 C and dac_gain_err there is 0.108 %.
conv_ramp with it (2026-12-25 13:38 UTC): the input moved 0.051 %, count 154 (conv256's
settled count at tt), count_error 1.19: count_ramp met.
The chain runs again with it (ngspice in /tmp, 2026-12-25 14:40 UTC): Vin within 0.1 % at
82.0 us at tt, 117.0 us at ss, -40 C, 1.62 V, 63.4 us at ff, 105 C, 1.98 V.
At ss, -40 C the input settles 117 us after the ramp's start, later than the release after a
START during the ramp (about 75 us): the datasheet asks for the first START 200 us after
power-up; conv_ramp runs at tt only.

## The routed counter lost its state in the power transient
Cause: bq_ctrl's routed netlist on transistors (cells/bq_ctrl_gl.spice, 248 sky130_fd_sc_hd
cells) beside bq_afe, one transient at tt, 27 C. The kit's cells have nodes of a few fC,
under ngspice's default charge tolerance (10 fC), so the step control does not see them: a
step crosses the clock edge, the clock-to-Q delay and the next gate at once and a flop takes
the data of after the edge. bq_ctrl alone (ideal sources, default tolerances, 12 us): START
reached start_q1 a clock early, as if the reset's release came before the 2.5 us edge, and at
the 4.5 us edge the one-hot state register left IDLE and entered no state, so BUSY never rose
and LOOP_RST fell at 5.5 us. Attempts, each recorded in signoff/pending as it ran: (1) the
default tolerance, as above; (2) chgtol 1 fC: bq_ctrl alone released LOOP_RST at 75.5 us, a
clock later than in Icarus (73.5 us), so a wait count was still lost; (3) a full-length run
with chgtol 1 fC (34 min) read its window from before the release, so the release edge's
overshoot (1.859 V) stopped it: the deck's window was wrong, not bq_ctrl.
bq_ctrl alone over 80 us, each against Icarus (START seen at 4.5 us, BUSY at 8.5 us, LOOP_RST
released at 73.5 us), ngspice runs in /tmp of 2026-12-25: chgtol 0.1 fC right (658 s, 11121
points); chgtol 0.3 fC with trtol 3 right (697 s); trtol 1 right (702 s over 110 us); forced
time points every 0.1 ns from 0.6 to 4 ns after each CLK edge at default tolerances right
(582 s, 16017 points).
Fix: the power deck forces those time points (nine pulse sources on nodes of their own, whose
corners are breakpoints) and reads its window from the measured release: 1 us after it, 8
clocks long, with LOOP_RST low, BUSY high and DONE low throughout, else no figure. With bq_afe
(signoff sim signoff/bisque.toml power --corner tt, 2026-12-25 08:06 UTC) it took 1198 s:
total_uw 49.60, ctrl_uw 0.85, bq_ctrl's release at 73.50 us as in Icarus. chgtol 0.1 fC with bq_afe had done a
quarter of the transient in the time the forced points did half; device bypass (bypass=1)
took 834 s but moved the input 0.5 % in the window (0.3644 against 0.3609 V), so it was
not taken. The run is twice the architecture's 10 minutes and more: 27.3 minutes in the
clean-clone CI run of 2026-12-25 08:38 UTC (8 runs and a ninth beside it on 8 cores) against
the bench's 30. Not mended: the margin is thin. Forced points to 2.5 ns only and a 4-clock
window gave 49.59 uW in 1190 s against 1282 s (ngspice runs in /tmp, 2026-12-25 09:25 UTC,
three runs at once): 7 %, not taken; the cost is bq_ctrl's 248 cells evaluated at every time
point of both blocks.

## The power run timed out in CI
Cause: the one transient of bq_afe with bq_ctrl's routed netlist took 27.3 minutes in the
clean-clone CI run of 2026-12-25 08:38 UTC against the bench's 30, and the project's CI run
after it failed (SIGNOFF FAIL, spec, after 3013 s; the part of its output on record does not
name the row, and power is the run with the least margin). On this machine at 12:10 UTC the
same deck took 27 minutes beside four to six other runs (signoff sim ... power --corner tt):
49.604 uW. Of its cost, bq_afe alone over the same 92.5 us is 81 s (7990 time points, ngspice
in /tmp, 2026-12-25); bq_ctrl alone on transistors is 10 to 13 minutes (18421 points): each
time point of either block evaluated all 248 cells.
Fix: the power bench is a command (benches/power.py) that runs the two blocks one after the
other on one thread, both on the same ideal 1.8 V supply, whose currents add: power_afe.sp,
bq_afe with LOOP_RST falling at 73.5 us and BS loaded by bq_ctrl's input cell (2.2 fF), writes
its bit stream; power_ctrl.sp runs the routed bq_ctrl fed that stream as a PWL source and
measures its own release, which must agree with the first deck's within 10 ns, else no
figure. signoff sim signoff/bisque.toml power --corner tt (2026-12-25 12:55 UTC, beside
four other runs): analog_uw 48.746, ctrl_uw 0.865, total_uw 49.611 (49.604 in one transient),
release 73.502 us in both, 56 s and 590 s. Tried on bq_ctrl alone and not taken (ngspice in
/tmp, 2026-12-25, beside four to six other runs): device bypass 720 s against 799 s; no
time-step limit 884 s (25568 points); limits of 20 and 100 ns 758 and 672 s; reltol 3e-3
627 s (ctrl_uw 0.856 against 0.859). Load moved these times as much as the options did.

## PTAT start-up under load
Cause: ptat_start loaded each of bq_ptat's outputs with an NMOS diode, so the row never saw
the blocks that bq_afe connects. With them (bq_dac at code 32 into bq_s2d, the modulator's
input as 2 / (fs Cs1) across VINP-VINN, the OTAs' IBIAS diodes) row 4 missed: 94.2 us at
ss_cold, -40 C, 81.8 us at ss_cold, 105 C, 77.9 and 69.6 us at tt, 59.0 us at ff_hot, 105 C
(signoff sim signoff/bisque.toml ptat_start, 2026-12-26 01:26 and 01:30 UTC). bq_s2d's
mirror gate GS starts at VDD and falls on XFNS's 0.5 uA; when its PMOS outputs turn on, the
NMOS sink lags while its gate line VBS (about 30 pF, estimated from the gate area) charges
from PQ's 1 uA, and GS overshoots. At ss_cold, -40 C PA sources 2.1 uA while NA sinks 0.8
uA; the difference flows through RL into VCMS, which is bq_ptat's IBIAS_AUX, and VCMS rose
from 0.73 to 1.29 V on a 1.62 V supply. That took XPAX, an output on the gate line G, out of
saturation; its channel charge kicked G by 4 mV and IPTAT_DAC left its band 90 us after the
ramp began. The generator alone settled in 39 us.
Fix: IBIAS_AUX leaves bq_ptat through a second mirror pair (XPAX into the NMOS diode MAX,
MAY at 1 : 5 into the PMOS diode PAY, PAZ at 5 : 1 to the port), so no device on G has a
port as its drain; PAZ's gate line takes the kick. ptat_settle: 38.8 / 44.9 us at ss_cold
(-40 / 105 C), 33.4 / 38.3 us at tt, 34.8 / 43.2 us at ff_hot; ptat_settle_mc 29.9 .. 31.3
us at tt (signoff sim, 2026-12-26 01:52 UTC). Cost: 0.61 uA of bq_ptat's own current (7.06
uA at tt, 27 C); IBIAS_AUX 0.514 uA against 0.507 (operating point, 27 C). The chain's input
now settles to 0.1 % at 120.0 us at ss_cold, -40 C against 117.4 us with the old output in
the same deck, 82.7 against 82.8 at tt, 27 C, and 62.5 against 63.5 at ff_hot, 105 C
(ngspice, 2026-12-26).
Tried on the S2D side first, each in ptat_start's deck at ss_cold, -40 C (ngspice,
2026-12-26), and not taken: XFNS twice and four times as wide (settling 67.0 and 54.4 us;
bq_s2d starts earlier, VCMS still 1.30 V); a delay of 1.5 Mohm and 10 pF on PA's cascode
gate (VBS still lagged, VCMS 1.19 V, 125 us); an lvt follower from VINN onto VBS (VCMS 1.24
V, 92.7 us); XFNS biased from an ideal 0.36 uA source instead of VCMS's diode, which breaks
its positive loop through VCMS (VCMS 1.20 V, 71.5 us), and that with the follower (1.12 V,
38.8 us; an ideal source, not a circuit). Each lowers VCMS's peak by at most 0.17 V; PA's
lead is set by VBS's charge, about 20 pC (estimated) from 1 uA.
Mismatch draws: the kit draws per instance, in netlist order. With the pair placed beside
XPAX, every later device of bq_ptat drew other numbers, and ptat_offset_sigma read 144.6 uV
against 116.2 on the same seeds (signoff sim ptat_offset --corner tt, 2026-12-26); the pair
does not touch the loop, so the two figures are two draws of the same spread, and 20 samples
leave the row's sigma about ±16 % uncertain. The pair is the cell's last devices, which
keeps every other device's draws; ptat_offset_sigma is then 116.2 uV again. In decks that
hold bq_dac or bq_s2d after bq_ptat (the model's chain runs, the whole circuit) their draws
still move. The CI run of 2026-12-26 02:09 UTC (commit 85f2bd3) gave trim_error 1.567 C at
ss_cold sample 13, which misses the stretch row trim_error_stretch (1.5; 1.445 C before).
model_trim at ss_cold, samples 1 .. 13 (signoff sim, 2026-12-26 03:02 UTC), on copies of the
project: the old bq_ptat with four unconnected devices of the pair's types at its end (so
the old circuit on the new draws) gave the CI run's value at 11 samples and one count step
(0.12 C) less at samples 3 and 13 (1.445 C there); the old bq_ptat as it was gave 0.13 ..
1.00 C on the old draws (0.13 C at sample 13). The sample that misses is a draw; the pair
moves it by one count step.
