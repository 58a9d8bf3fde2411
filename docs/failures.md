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
