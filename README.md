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

RESULTS_TABLE

Reported before trim (rows without a bound): the PTAT loop's input-referred offset, the
single-to-differential stage's, and the modulator's with chopping off and on are in the
table's reported rows (sigma over 20 mismatch samples at tt).

Run times: RUN_TIMES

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
