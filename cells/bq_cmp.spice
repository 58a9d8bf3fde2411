* bq_cmp: the modulator's quantiser, a StrongARM latch followed by a NAND SR latch.
.subckt bq_cmp VDD VSS INP INN CLK RST Q QB

* --- StrongARM latch -------------------------------------------------------------------
* tail switch: L 0.15, W 2 um; on at VGS = VDD it is a resistance of a few kohm, far below
* the input pair's, so the pair's VGS is the input CM (nfet_01v8 L 0.15, VGS 1.6 V: 326 uA/um)
XM0  tail CLK  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, separate instances: W 2 L 0.5 um (gm/ID 9.9 at VGS 0.8 V tt, 22.8 at 0.7 V
* ss_cold, nfet_01v8 L 0.5 VDS 0.5 table); W x L = 1 um2 keeps kickback charge small
XM1  dip  INP  tail VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2  din  INN  tail VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled NMOS: minimum length for regeneration speed, W 1 um
XM3  xo   yo   dip  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4  yo   xo   din  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled PMOS: W 1 um (about 50 uA at |VGS| 1.6 V, pfet L 0.25 tt table), restores
* the losing output to VDD
XM5  xo   yo   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6  yo   xo   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge switches (CLK low): minimum W, the 1 us reset half-period is long
XM7  xo   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM8  yo   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9  dip  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 din  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- output buffers ---------------------------------------------------------------------
* Two inverters a side keep the SR latch's state off the StrongARM outputs: a latch gate
* driven straight from xo, yo loads them by an amount that depends on Q, QB (its series
* node floats on one side only), which gave a memory of over 1 mV (design-failure notes). Both
* first inverters sit at the same state (output low) at every rising edge of CLK.
* Minimum NMOS (326 uA/um, nfet L 0.15 tt), PMOS W 0.84 (49.5 uA/um, pfet L 0.25 tt, at
* |VGS| 1.6 V): edges under a ns into the latch gates; they need only be a few ns.
XM21 sx   xo   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM22 sx   xo   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM23 sy   yo   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM24 sy   yo   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM25 xb   sx   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM26 xb   sx   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM27 yb   sy   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM28 yb   sy   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* --- SR latch ---------------------------------------------------------------------------
* xb (= xo) falls when INP > INN: set (Q = 1); yb (= yo) falls when INP < INN: reset (Q = 0).
* Q  = NOT((xb AND QB) OR RST)  (AOI21: RST overrides)
* QB = NOT(yb AND Q)            (NAND2; Q = 0 under RST makes QB = 1)
* Sizes: NMOS W 0.84 in series (326 uA/um at VGS 1.6 V, nfet L 0.15 tt), PMOS W 0.84
* (49.5 uA/um, pfet L 0.25 tt): edges of a few ns into tens of fF, far inside the budget.
* AOI21 for Q
XM11 Q    xb   n11  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM12 n11  QB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM13 Q    RST  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM14 n12  RST  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM15 Q    xb   n12  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM16 Q    QB   n12  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NAND2 for QB
XM17 QB   yb   n13  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM18 n13  Q    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM19 QB   yb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM20 QB   Q    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* state guard: 55 fF a side, Q and QB slew over ~2.5 ns (0.84 um stack, ~40 uA)
* no edge of P2, P2D beside BS can carry the bit across in one time step
xcq  Q    VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcqb QB   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends bq_cmp
