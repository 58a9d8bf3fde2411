# bisque-sense: temperature-to-digital macro, SKY130 — datasheet

bisque-sense reads the die temperature of a SKY130 (sky130A, 1.8 V devices) optical-link
transceiver, for the link firmware that retunes laser bias and corrects oscillator drift. A
PTAT current from a pnp_05v5 delta-VBE core (1 : 64) is scaled by a 6-bit gain-trim DAC and
turned into a differential voltage across res_high_po loads; a second-order switched-capacitor
sigma-delta modulator with a chopped first OTA converts it against a reference from the
board, and the conversion control (bq_ctrl) counts its ones over 256 or 4096 clocks of a
500 kHz clock. One production trim at one temperature sets the gain code; the firmware reads
the temperature from COUNT with one fixed polynomial.

Every figure below names its run. The table of rows is from the sign-off run named under
"Rows"; the curves are from the same run.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 .. 1.98 V | one supply for the analog front end, the clock generator and bq_ctrl |
| CLK | in | 1.8 V logic | conversion clock, 500 kHz, 50 % duty; the modulator's phases and bq_ctrl run from it |
| VREFP, VREFN | in | analog | reference, VREFP - VREFN = 0.607 V about 0.8 V (through the board's 1 kohm and 5 pF a pin in the benches) |
| EN | in | logic | high: clock generator running; low holds every phase low |
| CHOP_EN | in | logic | high in use; low stops OTA1's chopper (a test mode for the offset report) |
| TRIM[5:0] | in | logic | gain code, 0 .. 63: gain 2 (0.92 + 0.0025 TRIM), 32 nominal; static during a conversion |
| RST_N | in | logic | asynchronous reset of bq_ctrl, active low, released through two flops |
| START | in | logic | starts a conversion; hold it until BUSY is high |
| MODE | in | logic | 0: 256 clocks, 1: 4096 clocks; set before START, hold until BUSY is high |
| COUNT[12:0] | out | logic | ones of the last conversion; valid while DONE is high |
| DONE | out | logic | rises with COUNT loaded; stays high until the next START is accepted |
| BUSY | out | logic | high from START's acceptance to DONE |
| BS | out | logic | the modulator's bit stream (test) |

## Timing (CLK = 500 kHz, counted in CLK periods T = 2 us)

| event | when | notes |
|---|---|---|
| START sampled | rising CLK edges | two-flop synchroniser, then a rising-edge detector |
| BUSY rises, DONE falls | 2 to 3 T after START rises | the host holds START until it sees BUSY high (a shorter START may be lost, design review R21) |
| settling wait | 32 T from acceptance | LOOP_RST held high: integrators cleared, comparator latch preset |
| loop released | falling CLK edge after the wait | outside P2; the P2 after it is the first integration |
| decisions counted | N rising edges, from the second after the release | N = 256 or 4096 |
| DONE rises, BUSY falls | N + 33 T after acceptance | COUNT loaded on the same edge |
| conversion time | 256: 0.58 ms; 4096: 8.26 ms | from START to DONE, with the synchroniser |
| after RST_N | DONE, BUSY low, COUNT 0, LOOP_RST high | the reset test of the Icarus bench (row ctrl_reset) |

A START while BUSY is ignored; a START held high across DONE starts no second conversion
(it is taken on its rising edge). RST_N low in a conversion stops it at once.

## Conversion and trim

Conversion: set MODE, raise START, wait for BUSY, drop START, wait for DONE, read COUNT.
Temperature: T = f(COUNT / N), with f below.

Trim (once, at a die temperature T0 known to ±0.5 C, trim/bq_trim.py):
1. write TRIM = 32 and read one 4096-clock conversion;
2. target = 4096 mu_ideal(T0) + the residue centre (model/reading.json, design review R18);
3. code = round((g(32) target / count - 0.92) / 0.0025), g(c) = 0.92 + 0.0025 c; write it;
4. read again; if the count predicted at a neighbouring code is nearer the target, write it
   and read a third time, keeping the nearer of the two. Three reads, one step at most; a
   code outside 0 .. 63, a temperature outside -40 .. 105 C or a read that is not a count
   below 4096 stops the trim with nothing written.

## The reading function

READING_FUNCTION

## Rows

ROWS_TABLE

## Error budget after one-point trim (row 6)

BUDGET_TABLE

## Power by block

POWER_TABLE

## Area

AREA_TABLE

## Curves

![error after trim](error_after_trim.png)

![count against temperature](count_vs_temp.png)

![bq_ota1 layout](bq_ota1_layout.png)

CURVES_RUN

## What the model is and is not

The model (model/) is the modulator's difference equations with each error as its own term,
its parameters from block runs of the product's cells at the same corner and mismatch sample:
the PTAT-DAC-S2D chain's output from transients started by a supply ramp (five temperatures at
the corner's supply, three at the other two supplies), each trim code written as an operating
point at 27 C, the S2D's switched-Cs1 load from a bq_s2d transient, OTA1's DC gain at -40,
27 and 105 C, the comparator's offset and hysteresis from a staircase input. Its OTA noise is
an estimate: OTA1's white input-referred density from .noise at 100 kHz, taken over an
estimated closed-loop bandwidth, with kT/C of the sampling capacitors, drawn per sample from a
seeded generator. Not in the model: the capacitors' unit mismatch (ratios are unit counts),
OTA2's leak, the chopped modulator's residual offset (project row mod_offset_on_sigma, a
separate transistor run), the DAC code ratios' drift with temperature (taken at 27 C).
