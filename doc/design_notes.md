# Design notes

The reasoning behind each cell and bench, taken out of their headers so that a netlist
reads as one title line and device comments. Each section names its cell or deck.

## bq_cmp.spice

Ports: VDD VSS INP INN CLK RST Q QB INP, INN  differential input (OTA2's outputs, CM 0.70 .. 0.90 V, held during P1) CLK       comparator clock (CMPCLK): high = evaluate (fires on the rising edge), low = reset (StrongARM nodes precharged to VDD; the SR latch holds) RST       active-high preset, 1.8 V logic: forces Q = 0, QB = 1 whatever the StrongARM does (the loop reset leaves x2 = 0, where the StrongARM may stay metastable). RST is an addition to the architecture's port list (VDD VSS INP INN CLK Q QB). Q, QB     the bit: Q = 1 when INP > INN at the rising edge of CLK, held until the next one Sizes. The input pair sets offset, gain before regeneration and kickback; its source sits near VSS once the tail is on, so its VGS is about the input CM (0.70 .. 0.90 V). At L 0.5 um and VGS 0.8 V the gm/ID tables (nfet_01v8, VDS 0.5 V) give gm/ID 9.9 (tt), 14.3 (ss_cold), 7.5 (ff_hot); at the lowest CM (VGS 0.7 V, ss_cold) gm/ID 22.8 and 0.85 uA/um, still 1.7 uA a side at W 2 um, which discharges the 1.62 V precharge of a few fF in a few ns. The NMOS regeneration devices are minimum length: the delay budget (300 ns, row cmp_delay) is loose and their size only sets switched charge (current budget 0.5 uA at 500 kHz). Every PMOS is L 0.25 um: each sits off at full VDS for half of every clock, and the tables give 19.7 nA/um at L 0.15 against 0.004 nA/um at L 0.25 (pfet_01v8 ff_hot, VDS 1.0 V, VGS 0.05 V); at L 0.15 the cell drew 0.42 uA at ff_hot, 105 C, almost all of it leakage (0.05 uA at L 0.25). At L 0.25 the pfet still gives 49.5 uA/um at |VGS| 1.6 V (tt). Delay against input: sizing/tables/delays_strongarm.csv (sizing/delays.py, ideal source, CM 0.8 V): CLK to the later of Q, QB at 1 uV is 13.4 ns at ss_cold -40 C (the slowest point; regeneration time constant 0.67 ns there), 5.1 ns at tt, with the 55 fF state guard on Q and QB (sizing/delays.py, 2026-12-24); every decision from 1 uV up is right. Against the 950 ns before P2 that leaves a margin of two orders, so the tail and regeneration devices are not sized for speed. Through the bench's 100 kohm and 200 fF source the 1 mV delay is 15.6 ns at ss_cold -40 C (benches/cmp_dec.sp, signoff sim cmp_dec, 2026-12-24). Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um. Q and QB each carry 55 fF of MIM: the bit slews over about 2.5 ns, so no time step across the phase edges beside BS can carry the latch from one state to the other (design-failure notes, the comparator's bit latch).

## bq_ota2.spice

its own switched-capacitor CMFB and no chopper (integrator 2's offset and 1/f noise reach the input divided by integrator 1's gain: first-order shaped). Ports VDD VSS      supply (1.62 .. 1.98 V) and ground INP INN      inputs (integrator 2's summing nodes); input CM 0.70 .. 0.85 V at 1.62 V, 0.80 V nominal (the same VCMI as bq_ota1) OUTP OUTN    outputs to the comparator, CM at VCMO, +-0.2 V a side IBIAS        bias: 0.5 uA at 27 C (PTAT) sourced INTO this pin, into the NMOS diode mnb (pin at about 0.55 .. 0.67 V); also the CMFB's reference VB VCMO         output CM reference (about 0.8 V) P1 P2 P1B P2B  clocks: Cs across output and CMC on P1, refreshed to VCMO - VB on P2 Current at 27 C: 3.25 uA from VDD including the 0.5 uA into IBIAS (budget 3.5 uA): core 2 x 1.125 uA, bias branches 0.25 + 0.125 + 0.125 uA. Sizing: the same current densities as bq_ota1 (so the same gm/ID, VGS and VDS, from the same table figures), at half the width: every mirror is built of equal fingers, one device of nf fingers a branch (the architecture's rule for matched currents; as separate unit instances the cell had 78 transistors to evaluate, now 40). Where half the width would fall below the minimum (0.42 um), the length doubles by two devices in series. The input pair follows bq_ota1's choice (NMOS, from the ss_cold table).


The sinks are four units a side against the IBIAS diode's four. At the modulator's operating
point they carry more than the nominal 0.375 uA: with three units CMC sat 16 mV above IBIAS, so
the switched-capacitor CMFB held the outputs 16 mV above VCMO. With four, CMC sits within 1 mV
of IBIAS at tt and 16 to 20 mV above it at ss_cold, -40 C; currents, gain and margins are
unchanged.
## bq_ptat.spice

Ports: VDD, VSS; outputs source current from PMOS mirror drains into each consumer's NMOS
diode: IPTAT_DAC 1.0 uA, IBIAS_OTA1 1.0 uA, IBIAS_OTA2 0.5 uA, IBIAS_AUX 0.5 uA at 27 C, all
PTAT. IBIAS_AUX goes to bq_s2d's VCMS, which swings to 1.2 .. 1.5 V while bq_s2d starts, so it
leaves through a second mirror pair (MAX, MAY, PAY, PAZ) and no device on G has it as its
drain. Core: the loop amplifier forces V(A) = V(B), so I R1 = VT ln 64 with Q1 : Q2 = 3 : 192
pnp_05v5 units and R1 = 12 res_high_po segments (about 108 kohm): 1 uA at 27 C.

The additive offsets in series with dVBE (input pair, load, the pnp's xti) count relative to
dVBE, so a 1 : 64 core halves them against 1 : 8 at the same current. Vin = 4 g (RL/R1)
(kT/q) ln 64 with RL/R1 = 10/12 equals the former 10/6 ln 8, so nothing downstream changes.
In this kit the pnp mismatch is a per-unit Is draw (0.216 %) with xti = 5 (1 + mm), about a
272 uV intercept per unit; 3 : 192 units bring it to about 80 uV on the error budget's
scale. An output-mirror ratio error S dVt multiplies x; with a PTAT current S = gm/ID falls
as about T^-1.25, so the product is nearly a constant offset. Degenerating the mirror (RD/R1 =
4.67) makes S = 1/(I R + n VT); the lvt devices leave 0.39 .. 0.63 V across RD. Biasing the
amplifier from the core (a PTAT current) keeps gm1 = I/(n VT) flat over temperature. Its
positive local loop (G to PBF to M6) is far below the main loop at DC and limited by 1/gm5
above the dominant pole; a DC solver can still find an unbalanced point at -40 C, and a
transient started there returns to the right point. Supply current at 1.8 V, 27 C: 7.06 uA
(core 2.0, stage 2 2.29, tail 0.99, start-up pull-up 0.69, IBIAS_AUX's second mirror pair
0.61, start-up sense 0.25, amplifier bias 0.20), against the architecture's 3.0 uA (pending
as ptat_current).

## bq_sdm.spice

ports: VDD VSS VINP VINN VREFP VREFN VCM P1 P1B P2 P2B P1D P1DB P2D P2DB CHOP CHOPB CMPCLK IB1 IB2 LOOP_RST BS a1 = Cs1/Cf1 = Cr1/Cf1 = 0.25; a2 = Cs2/Cf2 = 0.5; Cr2/Cf2 = 0.125 of +-Vref unit cap: cap_mim_m3_1 3.385 um square, 25 fF, one instance a unit

## chain_supply.sp

A part is trimmed once at one supply and then used from 1.62 to 1.98 V: the chain's mirrors see their output VDS move with VDD while their diode sides do not. Operating points of bq_ptat + bq_dac (code 32) + bq_s2d at VDD = 1.62, 1.8 and 1.98 V at the corner's process and temperature; vin_supply_pct = the largest |Vin(VDD) / Vin(1.8 V) - 1| in %. The error budget after trim has 0.35 K left at 105 C (0.09 % of 378 K) for it (project row chain_supply). VCMS is bq_sdm's reference as the S2D sees it: 0.45 VDD through the divider's 297 kohm, with its 4 pF.

## clkgen.sp

CLK: 50 ohm, 2 ns edges, 2 pF; rises at 1 us + k 2 us loads: 100 fF a phase, complement and chopper output; 10 fF on CMPCLK CHOP_EN low to 0.5 us and 10.5 .. 14.5 us; EN low 16.5 .. 20.5 us a group is on while any phase is above 10 % or any complement below 90 % of VDD nonoverlap_ns: least gap between the groups, both orders, periods 1 .. 4 p1d_lag_ns, p2d_lag_ns: P1 (P2) to P1D (P2D) falling, at VDD/2 chop_ok: one CHOP crossing a period, inside the gap before P1; CHOPB its complement; CHOP_EN low holds CHOP = 0 en_ok: EN low holds phases and CMPCLK low, complements high; phases run after iavg_ua, ioff_ua: mean supply current running (8 us) and with EN low p1_duty: P1 high time over the period

## cmp_clk.sp

CLK: 50 ohm, 2 ns edges, 2 pF; CMPCLK rises about 10 ns after CLK, falls with it input: decision k at +-1, 2, 20 mV, then -+300 mV from CLK falling + (-3, 0, 3, 8 ns) until mid P2, through 10 kohm and 200 fF a side, CM 0.45 VDD hold_ok: Q right and at one logic level from 50 ns after each CMPCLK rise to 5 ns before the next, decisions 0 .. 8 hold_right: how many of them held

## cmp_dec.sp

The comparator reads its input through the source it sees in the modulator (OTA2's output: about 100 kohm and 200 fF a side). CLK (CMPCLK) rises at 1 us + k 2 us; the input steps while CLK is low (at k 2 us + 0.5 us, 25 source time constants before the edge). Decisions k = 0 .. 13 (differential input, CM): CM 0.8 V: +100m -1m +1m -100m +1m -1m +400m -400m CM 0.7 V: +1m -1m        CM 0.9 V: +1m -1m k = 12: +100m at CM 0.8 V (Q = 1); RST high from 26.2 us to 29.8 us through k = 13 (0 V) and k = 14 (+100m, where the StrongARM says 1). Every 1 mV decision flips the bit, so each gives a delay. Figures: decide_ok  1 only if decisions 0 .. 12 are right and Q, QB lie within 10 % of a rail at 0.5 us after each rising edge, else 0 delay_ns   worst time from CLK rising to the later of Q, QB crossing VDD/2, over the 1 mV decisions (printed only if every one of them crossed) rst_ok     1 if RST holds Q = 0, QB = 1 (at a logic level) after Q = 1, with zero input and with +100 mV iavg_ua    mean current of the comparator's supply over decisions 0 .. 5 (12 us) kick_dm_mv, kick_cm_mv  peak disturbance of the input (differential, common mode) during the +1 mV decision k = 2, against the source's own value

## ota2_loop.sp

 The OTA sits in the two static clock states of integrator 2 (clocks held, so the switched network is a plain capacitor network for .ac): P2 network (integrating): Cs2 = 100 fF and Cr2 = 25 fF a side from each summing node to the shorted bottom plates, Cf2 = 200 fF; beta = 200/(200 + 125 + Cin) ~ 0.57. P1 network (sampling): Cs2, Cr2 off the summing nodes; beta = 200/(200 + Cin) ~ 0.85. Load in both: the comparator's input, 20 fF a side, the CMFB caps (inside the cell) and 20 fF of wiring on each summing node and output. Three output points: balanced, and OUTP - VCMO = +0.2 V and -0.2 V. Network switches ideal (1 ohm / 1e15 ohm); network caps are cap_mim_m3_1 (side = sqrt(C/2 fF/um2) less the kit's 0.15 um dw), the comparator's input a plain 20 fF. DC paths, DM probe, CM (CMFB) loop and DC gain are taken as in ota1_loop (see there): summing nodes and outputs reach DC servos through 1e15 H (input servo 6 Mohm, about 90 times the OTA's 14 uS; CM servo 20 Mohm); V(CMC) = Vout,cm - VCMO + V(IBIAS) through 1e15 H; DM loop by a Middlebrook probe at the output pins; CMFB loop by Blackman's formula at the sink drains DA/DB with CMC at AC ground for Z_dead; DC gain = |T/beta| at 10 Hz (dominant pole near 2 kHz). The cell's nets CMC, DA, DB are probed by name. Figures: dc_gain_db (least over networks and points), pm_dm_deg, pm_cm_deg (least over networks and points), gbw_mhz (P2 network, balanced), tau_ns, idd_ua (VDD current at balance incl. the 0.5 uA IBIAS), and each case. A figure is printed only if every measurement behind it succeeded.

## ptat_loop.sp

The loop is opened at the gate-line tap XRG (amplifier output GA to mirror gates G) and a Tian probe joins the two sides: vz in series (DC 0, so the op is the running state) and iz into G. Run 1: vz ac 1, Tv = -V(GA)/V(G); run 2: iz ac 1, Ti = i(vz) / (1 - i(vz)); T = (Tv Ti - 1) / (Tv + Ti + 2). It holds both paths through G: the amplifier's negative one and the self-biased core's positive one. pm_deg = 180 + phase(T) at |T| = 1; printed only when T at 1 Hz is above 20 dB and the start-up has released (XS under 0.2 V).

## ptat_offset.sp

At each temperature (changed inside the run, so the sample's mismatch is kept): R1(T) = the core resistor's own value, voltage over current of its segment chain, x(T)  = IPTAT_DAC(T) * R1(T). R1's TC drops out of x; the loop's offset and the output mirror's ratio error remain. An ideal core gives x = (k/q) ln 64 * T; vos_x_uv = intercept of the least-squares line x(T) = a + b T (T in kelvin), in uV, and vos_uv = vos_x_uv ln 8 / ln 64, on the error budget's scale (179.2 uV/K, a 1 : 8 dVBE). Temperatures are swept outward from 27 C, and no figure is printed if the amplifier's inputs differ by more than 2 mV. Each op must be the running state (start-up released, XS below 0.2 V, and IPTAT_DAC above 0.3 uA), or no vos_uv is printed.

## ptat_start.sp

bq_ptat carries its next stages as bq_afe connects them: IPTAT_DAC through an ammeter into bq_dac (code 32), whose output feeds bq_s2d; IBIAS_AUX into bq_s2d's VCMS; VINP and VINN joined by the modulator's switched input capacitors as their mean resistance, 2 / (fs Cs1) = 20 Mohm at 500 kHz and 200 fF; IBIAS_OTA1 and IBIAS_OTA2 into NMOS diodes as the OTAs' bias inputs (W 4 L 2 nf 4, W 2 L 2 nf 4). The nodes of bq_dac and bq_s2d start at 0 V. The supply ramps 0 -> vdd in 10 us. settle_us is the time from the start of the ramp until IPTAT_DAC stays within 0.1 % of its value at 300 us. It is printed only when that value lies within 5 % of the forced-start operating point (an op seeded on the running state, below) and the start-up has released (its current into the core under 1 nA); a core left in its zero state, or a start-up that never lets go, prints no settle_us and misses the row. startup_leak_na: current from the start-up switches MSG and MSX into the core's gate node G at 300 us (channel and source junction); pA and below is expected, so it is printed as it is.

## s2d_headroom.sp

bq_ptat feeds bq_dac and bq_s2d as in bq_afe; one op per code. DAC: MF, MCO, B5, B4, B3; S2D: MP0, MP0C, MPA, MPAC, MNA, MNAC. margin_mv is printed only when every op ran with Vin above 0.1 V.

## s2d_offset.sp

bq_s2d takes an ideal PTAT current, Iin(T) = 2 uA * T / 300.15 K, as bq_dac would sink it. At each temperature (changed inside the run, so the sample's mismatch is kept): RL(T) = mean of the two load chains' own resistances, measured as voltage over current, x(T)  = dVBE_ideal(T) * (VINP - VINN) / (2 Iin RL),  dVBE_ideal = (k/q) ln 8 * T. An ideal stage gives x = dVBE_ideal (intercept 0); a mirror ratio error that drifts with T, an additive current or an RL mismatch term leaves an intercept. vos_uv = intercept of the least-squares line x(T) = a + b T, in uV.

## sdm_swing.sp

bq_sdm clocked by bq_clkgen; ideal input mu Vref about VCM, ideal bias currents reference: ideal sources, 1 kohm and 5 pF a pin CLK: 50 ohm, 2 ns edges, 2 pF; LOOP_RST falls mid P1 at 81 us figures: benches/conv_post.py (settled swing a side, peak, count, CHOP)

## dac_gain.sp

IIN takes an ideal 1 uA; IOUT sinks from bq_s2d's input through an ammeter, as in bq_afe (bq_s2d's VCMS from 0.8 V through 200 kohm and 2 pF). gain = IOUT / IIN; err_max_pct is the largest relative error of the four codes.

## dac_dnl.sp

Same set-up as dac_gain (ideal 1 uA into IIN; IOUT into bq_s2d's input through an ammeter). carry_dnl_lsb = (I(32) - I(31)) / LSB - 1, with LSB = (I(63) - I(0)) / 63 of the same sample.

## mod_offset.sp

bq_sdm clocked by bq_clkgen; VINP = VINN = VCM, VREFP = VREFN (no reference charge) Vos = (x1[k0 + 32] - x1[k0]) / (32 a1), x1 read 20 ns before P2 rises run 1 CHOP_EN low, run 2 high, same mismatch sample


LOOP_RST is held for 20 clocks so that the CMFB loops have settled and the summing nodes start
at VCM. x1 is read 20 ns before P2 rises, at the 23rd and 39th rising edges: 16 clocks, whole
chop periods, the same chop state at both ends; the deck counts the clocks of the window on
which CHOP did not toggle (chop_missing_on).
## bq_dac.spice

With L ≤ 20 um (the longest the kit's models reach), one strong-inversion device cannot
match a 160 nA MSB to 0.1 %: the absolute current error is about AVT sqrt(2 uCox I)/L,
whatever the width. The bits therefore run in weak inversion, their area set by the carry
DNL (320 um2 a unit, 3 sigma about 0.15 LSB). Their gate line is fed from MT through a pfet
fold, so the fold's error only scales the trim step. MD and MF sit at gm/ID 14: design review
R7's gm/ID 5 and 400 um2 cannot both hold at L 20 and 40 nA a finger. The dump switches are
NMOS with inverters, since a pfet dump switch does not turn on at 0.4 V. Each branch is one
instance of m = N fingers of one width with mult = N, so the kit draws one mismatch value for
the whole area and the corner shift is the same for every branch.

## bq_s2d.spice

Its offset is the mirrors' ratio drift. There is no headroom to degenerate them (75 mV of
margin), so area comes from length: each mirror branch is three series L 20 devices at the
same W/L (nine times the area), each checked at its top device. The extra gate capacitance put
the follower pole near the IIN loop's pole; 200 kohm (RCN) in series with its capacitor adds
a zero that damps it (overshoot 7.3 % at most on a 10 % step).

Self-cascoded mirrors need no extra bias. RL of 10 segments (RL/R1 = 10/12 with the 1 : 64 core, the same
Vin as 10/6 with 1 : 8; Vref scaled to 0.85 V x 10/14 = 0.607 V so that mu is unchanged) leaves at least 80 mV of VDS - VDsat at
1.62 V, 105 C, code 63. VCMS = a diode plus IBAUX times one res_high_po resistor stays near
0.72 V over supply and temperature, between the NMOS stack's floor and the PMOS stack's
ceiling; the modulator's bottom-plate sampling takes only the differential input, so its own
VCM may differ.

## bq_clkgen.spice

Each phase is enabled by a nor3_1 of the clock, EN and the other phase's D signal. Its output
carries 518 fF of MIM, sized from nor3_1's rise of 11.8 ns/pF at ff_100C_1v95 (6.1 ns): the slow
rise through the three series pfets is the gap, the fall through the parallel nfets ends a
phase at once. A phase starts only after the other phase's D signal has fallen, so the gap
counts from the last edge of the other group whatever the chain's delay. A chain of four
inv_1 (B, phase, DB, D; 0.4 ns a 100 fF stage at ff) switches in order on both edges, so on
turn-off the top-plate pmos goes first and the bottom-plate nmos last, and P1D falls two stages
(1.4 ns at ff) after P1. For the same delay a weak stack needs a third of the capacitor of a
full-overdrive stage; within the 3 uA budget that is the only choice, at the price of a 4 to 1
spread of the gap between ss_cold, -40 C (21.6 ns) and ff_hot (5.6 ns).

The gap node's slow rise (about 18 ns from 10 to 90 % at ff, -40 C) drives a pair of inv_1
and nothing else; the phase chain starts from that pair's sharp edge. In the whole circuit a
slow ramp through a high-gain stage that drives the switch lines costs Newton iterations at
every edge: a 101 us conv256 slice at ff, -40 C (ideal front end) took 104 k iterations
with the ramp on the chain's first inverter and 89 k with the pair; without the gap
capacitors (gap too short) it took 69 k. Four inv_1 stages of 100 fF in place of the 518 fF
took 79 k but gave a 2.2 ns gap at ff_hot, 105 C; stages of 200 fF took 111 k.

The chopper divider's master (einvp_1 on 50 fF) is driven only during P2 and floats otherwise,
so it has one solution at every instant. The slave (mux2i_1) loads the master in the window
CLK and EN and not P2D, which opens two stages after P2 falls and closes when CLK falls, a
whole gap before P2 rises again. Its state node carries 200 fF, about 2 ns of slew at
ff_n40C_1v95 (10.1 ns/pF), so a step of under a nanosecond after a clock breakpoint cannot
flip it, which is what broke the earlier latches. CHOP_EN low forces CHOPB high and CHOP low.
CHOP and CHOPB come from two cross-coupled nor2_1, so they are never high together: with both
high for a gate delay OTA1's folding-node chopper floats, which raised the chopped offset's
mean from +642 uV to +1950 uV.

## bq_sdm.spice (VCM)

One poly resistor above and one below, and one 4 pF MIM, give the same 0.45 VDD and
decoupling with four devices instead of 180; the divider's ratio matches nothing.

## bq_ota1.spice

A fully differential folded cascode with an NMOS input, switched-capacitor CMFB and chopper
switches at the input, the folding nodes and the sink drains, so that the offset and 1/f noise
of the pair, the PMOS sources and the NMOS sinks leave the band. Input CM 0.70 .. 0.85 V at
1.62 V; output CM held at VCMO, ±0.2 V a side; IBIAS takes 1.0 uA (PTAT, 27 C) into the NMOS
diode, which is also the CMFB's reference VB. 6.5 uA from VDD at 27 C (budget 7 uA): the pair
1.37 uA a side from a 2.75 uA tail, each cascode branch 0.75 uA, bias branches 0.5, 0.25 and
0.25 uA. An NMOS pair because, from the ss_cold table, a PMOS pair needs |VGS| 1.17 V at gm/ID
18, which with VCMI 0.8 V puts its tail above the supply, while an NMOS pair needs 0.73 V at
gm/ID 20. The modulator's VCM is 0.45 VDD, 0.73 V at 1.62 V: with nfet_01v8 the tail sat at
40 mV there (operating point at ss_cold, -40 C), in the triode region, and the CMFB raised the
output common mode 84 mV to balance the lost tail current. The pair is nfet_01v8_lvt
(VGS 0.63 V at gm/ID 20, L 0.5, ss_cold table), which leaves the tail about 0.14 V. The input switches are about
80 kohm at 0.8 V (ss, -40 C) against the 10 fF gate, a pole above 150 MHz; the folding-node
and sink-drain choppers are 3 .. 5 kohm against the cascodes' 80 kohm; gm5 = 11 uS puts the
folding-node pole near 60 MHz, above the 7 .. 16 MHz crossings. Matched-current devices are
single devices of nf fingers of one finger width; the pair's units stay separate for the
common centroid.

## bq_ota1 layout (layout/bq_ota1.py)

Rows, bottom to top: bias mirror; sinks and the VBN2 stack; NMOS CMFB switches, cascodes and
sink-drain chopper; PMOS input-chopper halves; NMOS chopper half, ABBA pair, NMOS chopper
half; PMOS CMFB switches, cascodes, folding-node chopper and VBP2 diode; two PMOS source rows;
the MIM row (Cs | Cc OUTN, OUTP, OUTP, OUTN | Cs). Each row sits in its own tap guard ring.
Terminals drop in met2 to met1 channel tracks, and met3 trunks on the left join the rows;
every signal track is separated from the next by a bias or supply track, with free tracks
beside the folding and gate nets, so complementary nets couple by 0.1 .. 2.5 fF. The input
chopper's halves and the pair share one axis. Magic extracts each finger as its own device
(99 MOS including dummies, 369 wiring capacitors), which makes ota1_loop about 1.9 times
slower than on the schematic. Extracted wiring a node (fF): GA 12.2, GB 13.7, FA 28.6, FB
33.8, SA 7.4, SB 6.1, DA 14.4, DB 16.0, INP 12.0, INN 19.2, OUTP 37.0, OUTN 40.4, CMC 78.0,
TAIL 34.1.
