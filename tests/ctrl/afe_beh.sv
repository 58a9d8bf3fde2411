// afe_beh: behavioural model of bisque-sense's analog front end, for bq_ctrl's bench only
// (not synthesised, not part of the macro). The modulator as the architecture gives it
// (architecture, Modulator): Boser-Wooley, both integrators delaying, single bit, in real
// arithmetic with Vref = 1:
//   x2 += a2 x1 - b2 (b - 1/2);   x1 += a1 (mu - b);   b = (x2 > 0)
//   a1 = 0.25, a2 = 0.5, b2 = 0.25.
// Driven by CLK like the circuit (P1 while CLK is high, P2 while CLK is low):
//   - LOOP_RST high clears both integrators and presets the latch (b = 0); BS follows the
//     preset TCMP later.
//   - an integration is made in each CLK-low phase, with the latch's bit, when LOOP_RST is
//     low at the start of P2 (TNOV after CLK falls); otherwise the integrators stay cleared.
//   - the comparator decides on each rising CLK edge (P1 rising): b = (x2 > 0), or the
//     preset while LOOP_RST is high; BS changes TCMP after the edge, never on it.
// The input mu = vin/vref models the front end's start-up: 0 while EN is low, then
// MU (1 - exp(-t/TAU)) after EN rises (the PTAT current coming up), and MU itself from
// 20 TAU on. mu_now holds the value of the last integration, for the bench's report.
`timescale 1ns / 1ps

module afe_beh #(
    parameter real A1   = 0.25,
    parameter real A2   = 0.5,
    parameter real B2   = 0.25,
    parameter real TNOV = 5.0,      // ns, CLK falling to P2 (the clock generator's gap)
    parameter real TCMP = 20.0,     // ns, rising CLK edge to BS (comparator and latch)
    parameter real TAU  = 40000.0   // ns, start-up time constant of mu after EN rises
) (
    input  logic CLK,
    input  logic LOOP_RST,
    input  logic EN,
    input  real  MU,
    output logic BS
);
  real     x1 = 0.0, x2 = 0.0, mu_now = 0.0;
  logic    b = 1'b0;            // the SR latch's bit, as the next integration uses it
  realtime t_en = 0.0;
  int      n_int = 0;           // integrations since the last loop reset (for reports)

  initial BS = 1'b0;

  always @(posedge EN) t_en = $realtime;

  // loop reset: integrators cleared, latch preset to 0
  always @(posedge LOOP_RST) begin
    x1 = 0.0;
    x2 = 0.0;
    b  = 1'b0;
    n_int = 0;
    BS <= #(TCMP) 1'b0;
  end

  // P2: integration with the latch's bit (both integrators take the previous sample)
  always @(negedge CLK) begin
    #(TNOV);
    if (LOOP_RST === 1'b0) begin
      if (EN !== 1'b1) mu_now = 0.0;
      else if ($realtime - t_en > 20.0 * TAU) mu_now = MU;   // settled (exp(-20) = 2e-9)
      else mu_now = MU * (1.0 - $exp(-($realtime - t_en) / TAU));
      x2 = x2 + A2 * x1 - B2 * ((b ? 1.0 : 0.0) - 0.5);
      x1 = x1 + A1 * (mu_now - (b ? 1.0 : 0.0));
      n_int = n_int + 1;
    end else begin
      x1 = 0.0;
      x2 = 0.0;
      b  = 1'b0;
    end
  end

  // P1 rising: the comparator decides; the latch holds its bit through P2
  always @(posedge CLK) begin
    b = (LOOP_RST === 1'b0) ? (x2 > 0.0) : 1'b0;
    BS <= #(TCMP) b;
  end
endmodule
