// tb_bq_ctrl: self-checking bench of bq_ctrl in Icarus (iverilog -g2012), with afe_beh as
// the analog front end (architecture, Logic and flow; design review R9, R21).
//
// The bench keeps its own record of each conversion from the pins alone: LOOP_RST's fall,
// each CLK-low phase throughout which LOOP_RST stayed low (an integration), and BS read a
// quarter clock after each rising CLK edge (the comparator's decision on that edge). The
// first decision of a conversion is the one on the rising edge that ends the first
// integration after LOOP_RST's fall (architecture, Modulator); COUNT at DONE must equal the
// ones among the first N decisions, N = 256 or 4096 from the MODE that the host drove when
// BUSY rose. DONE must come once those N decisions are readable and at most one clock later.
// Where mu held still, the ones must also lie within 1.5 of N mu (the front-end model's own
// plausibility: the ideal loop's count error from reset is -1.0 .. +0.7, architecture,
// Modulator), so a model stuck at one level cannot pass.
//
// Checked all the time (samples a quarter clock after each CLK edge, once RST_N has been
// applied): BUSY and DONE never both high; DONE stays high until BUSY rises again (a START
// accepted) or RST_N is applied; COUNT stable while DONE is high; BUSY falls only as DONE
// rises; reset values (COUNT 0, DONE 0, BUSY 0, LOOP_RST 1) while RST_N is low; BUSY rises
// only for a START the host raised while idle. At each release of LOOP_RST: held high at
// least 32 clocks, at least 32 clocks after BUSY rose, BUSY high, and not falling while CLK
// is low (inside P2; a fall within TTOL of CLK's falling edge is the edge itself).
//
// Cases, in order: power-up before RST_N (reported, not judged); RST_N low for 100 clocks
// (reset test); START of one host cycle held only until BUSY, right after RST_N's release
// (R21), MODE 0; MODE 1 with MODE changed after BUSY and START held high across the end
// (one conversion only); MODE 0 with STARTs while BUSY (settling wait and counting, both
// ignored); RST_N mid-conversion (reset values, then a new START); START raised while
// RST_N is low and held until BUSY; START during the front end's start-up (mu must move
// by more than 0.02 over the conversion); mu at the ends of the architecture's range.
// Every case ends in a check that the conversions accepted (9) and judged at DONE (8) add up.
//
// Output: a line for each failed check ("FAIL ..."), a line for each output bit first seen
// X or Z after RST_N was applied ("UNKNOWN ..."), then the figures failures and
// unknown_outputs (distinct output bits, of COUNT[12:0], DONE, BUSY, LOOP_RST, seen X or Z
// at any sample after RST_N was first applied) and "tb_bq_ctrl finished". No random inputs.
`timescale 1ns / 1ps

module tb_bq_ctrl;
  localparam real TCLK  = 2000.0;  // ns, 500 kHz
  localparam real THOST = 100.0;   // ns, host clock (10 MHz, its edges off CLK's)
  localparam real TTOL  = 2.0;     // ns, LOOP_RST falling this close after CLK falls is on the edge
  localparam int  WAIT_MIN = 32;   // clocks, settling wait (architecture, Blocks: bq_ctrl)
  localparam int  CLOCK_LIMIT = 20000;  // clocks, whole bench (watchdog)

  logic CLK = 1'b0, HCLK = 1'b0;
  logic RST_N = 1'b1, START = 1'b0, MODE = 1'b0, EN = 1'b0;
  real  MU = 0.60;
  logic BS;
  logic [12:0] COUNT;
  logic DONE, BUSY, LOOP_RST;

  bq_ctrl dut (.CLK(CLK), .RST_N(RST_N), .START(START), .MODE(MODE), .BS(BS),
               .COUNT(COUNT), .DONE(DONE), .BUSY(BUSY), .LOOP_RST(LOOP_RST));
  afe_beh afe (.CLK(CLK), .LOOP_RST(LOOP_RST), .EN(EN), .MU(MU), .BS(BS));

  always #(TCLK / 2) CLK = ~CLK;
  initial begin
    #37;
    forever #(THOST / 2) HCLK = ~HCLK;
  end

  // ---------------------------------------------------------------- failures, unknowns
  int failures = 0;
  logic [15:0] unknown_seen = '0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // ---------------------------------------------------------------- the bench's record
  bit      rst_applied = 0;    // RST_N has been low at least once
  bit      rst_event = 0;      // RST_N was low since the last sample
  bit      start_req = 0;      // the host raised START while idle, no BUSY yet
  bit      conv_active = 0;    // BUSY rose for a START, no DONE yet
  int      conv_n = 0;         // conversions accepted
  int      convs_done = 0;     // conversions judged at DONE
  int      n_dec_expect = 0;   // N from the MODE driven when BUSY rose
  int      n_release = 0;      // LOOP_RST falls in this conversion
  string   conv_case = "";
  realtime t_accept = 0.0, t_lr_rise = 0.0, t_clk_fall = 0.0, t_done = 0.0;
  bit      armed = 0;          // LOOP_RST fell; decisions are recorded
  bit      p2_clean = 0;       // this CLK-low phase had LOOP_RST low throughout
  int      ndec = 0;           // decisions taken since the release
  bit      dec[1:8200];
  realtime t_dec[1:8200];
  real     mu_dec[1:8200];
  real     mu_moved = 0.0;     // mu at decision N less mu at decision 1, last conversion

  always @(negedge RST_N) begin
    rst_applied = 1;
    rst_event = 1;
    start_req = start_req & (START === 1'b1);  // a START held through reset still counts
    if (conv_active) $display("note at %0.3f us: RST_N applied during conversion %0d", $realtime / 1000.0, conv_n);
    conv_active = 0;
    armed = 0;
  end

  // acceptance: BUSY rises
  always @(posedge BUSY) if (rst_applied && $isunknown(BUSY) == 0) begin
    if (!start_req) fail("BUSY rose with no START raised by the host since the last conversion");
    start_req = 0;
    conv_active = 1;
    conv_n++;
    t_accept = $realtime;
    n_dec_expect = (MODE === 1'b1) ? 4096 : 256;
    n_release = 0;
    armed = 0;
    ndec = 0;
  end

  // LOOP_RST: its rises, and the checks at each release
  always @(posedge LOOP_RST) t_lr_rise = $realtime;
  always @(negedge CLK) t_clk_fall = $realtime;

  always @(negedge LOOP_RST) if (rst_applied && LOOP_RST === 1'b0) begin
    if (CLK === 1'b0 && $realtime - t_clk_fall > TTOL)
      fail($sformatf("LOOP_RST fell %0.1f ns after CLK fell, inside P2", $realtime - t_clk_fall));
    if ($realtime - t_lr_rise < WAIT_MIN * TCLK)
      fail($sformatf("LOOP_RST released after only %0.2f clocks high", ($realtime - t_lr_rise) / TCLK));
    if (BUSY !== 1'b1) fail("LOOP_RST released while BUSY is not high");
    if (conv_active) begin
      if ($realtime - t_accept < WAIT_MIN * TCLK)
        fail($sformatf("LOOP_RST released %0.2f clocks after BUSY rose (settling wait under %0d)",
                       ($realtime - t_accept) / TCLK, WAIT_MIN));
      n_release++;
      if (n_release > 1) fail("LOOP_RST released twice in one conversion");
    end
    armed = 1;
    ndec = 0;
  end

  // integrations: CLK-low phases with LOOP_RST low throughout
  always @(negedge CLK) begin
    p2_clean = 0;
    #(TTOL);
    p2_clean = (LOOP_RST === 1'b0);
  end
  always @(LOOP_RST) if (CLK === 1'b0 && $realtime - t_clk_fall > TTOL) p2_clean = 0;

  // decisions: each rising edge that ends an integration after the release; BS read later
  int j_dec;
  always @(posedge CLK) begin
    if (armed) begin
      if (p2_clean) begin
        ndec = ndec + 1;
        j_dec = ndec;
        if (j_dec <= 8200) begin
          t_dec[j_dec] = $realtime;
          mu_dec[j_dec] = afe.mu_now;
          #(TCLK / 4);
          dec[j_dec] = (BS === 1'b1);
          if ($isunknown(BS)) fail($sformatf("BS unknown at decision %0d", j_dec));
        end
      end else if (ndec > 0) begin
        armed = 0;   // the loop was reset again: the record is closed
      end
    end
  end

  // DONE: the conversion is judged against the record
  always @(posedge DONE) if (rst_applied && DONE === 1'b1) begin
    int n_before, ones, n;
    t_done = $realtime;
    #(TCLK / 4);
    if (!conv_active) begin
      fail("DONE rose with no conversion running");
    end else begin
      n = n_dec_expect;
      n_before = 0;
      for (int j = 1; j <= ndec && j <= 8200; j++) if (t_dec[j] < t_done) n_before++;
      if (n_release != 1)
        fail($sformatf("conversion %0d: LOOP_RST released %0d times", conv_n, n_release));
      if (n_before < n)
        fail($sformatf("conversion %0d: DONE with %0d decisions readable, %0d expected", conv_n, n_before, n));
      else if (n_before > n + 1)
        fail($sformatf("conversion %0d: DONE %0d clocks after decision %0d was readable", conv_n, n_before - n, n));
      if (n_before >= n) begin
        ones = 0;
        for (int j = 1; j <= n; j++) ones += dec[j];
        mu_moved = mu_dec[n] - mu_dec[1];
        $display("conversion %0d (%s): %0d decisions, COUNT %0d, ones seen %0d, mu %0.4f to %0.4f, DONE %0.1f us",
                 conv_n, conv_case, n, COUNT, ones, mu_dec[1], mu_dec[n], t_done / 1000.0);
        // the model's own plausibility where mu held still: the ideal loop's count lies
        // within -1.0 .. +0.7 of N mu (architecture, Modulator)
        if (mu_dec[n] - mu_dec[1] < 1e-3 && (ones - n * mu_dec[n] > 1.5 || ones - n * mu_dec[n] < -1.5))
          fail($sformatf("conversion %0d: front-end model gave %0d ones for N mu %0.2f", conv_n, ones, n * mu_dec[n]));
        if (COUNT !== 13'(ones))
          fail($sformatf("conversion %0d: COUNT %0d, the loop gave %0d ones in decisions 1 .. %0d",
                         conv_n, COUNT, ones, n));
      end
    end
    conv_active = 0;
    convs_done++;
  end

  // samples a quarter clock after each CLK edge
  logic        p_done = 1'bx, p_busy = 1'bx;
  logic [12:0] p_count = 'x;

  function automatic string out_name(input int i);
    string s;
    if (i >= 3) s = $sformatf("COUNT[%0d]", i - 3);
    else if (i == 2) s = "DONE";
    else if (i == 1) s = "BUSY";
    else s = "LOOP_RST";
    return s;
  endfunction

  task automatic sample();
    logic [15:0] outs;
    outs = {COUNT, DONE, BUSY, LOOP_RST};
    if (!rst_applied) return;
    for (int i = 0; i < 16; i++)
      if ($isunknown(outs[i]) && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        $display("UNKNOWN at %0.3f us: %s is %b (RST_N %b)", $realtime / 1000.0, out_name(i),
                 outs[i], RST_N);
      end
    if (RST_N === 1'b0 && (COUNT !== 13'd0 || DONE !== 1'b0 || BUSY !== 1'b0 || LOOP_RST !== 1'b1))
      fail($sformatf("RST_N low: COUNT %0d DONE %b BUSY %b LOOP_RST %b, reset values are 0 0 0 1",
                     COUNT, DONE, BUSY, LOOP_RST));
    if (BUSY === 1'b1 && DONE === 1'b1) fail("BUSY and DONE both high");
    if (p_done === 1'b1 && DONE === 1'b0 && BUSY !== 1'b1 && !rst_event)
      fail("DONE fell with no START accepted (BUSY low) and no RST_N");
    if (p_done === 1'b1 && DONE === 1'b1 && COUNT !== p_count)
      fail($sformatf("COUNT moved from %0d to %0d while DONE was high", p_count, COUNT));
    if (p_busy === 1'b1 && BUSY === 1'b0 && DONE !== 1'b1 && !rst_event)
      fail("BUSY fell with no DONE and no RST_N");
    p_done = DONE;
    p_busy = BUSY;
    p_count = COUNT;
    rst_event = (RST_N !== 1'b1);
  endtask

  always @(CLK) begin
    #(TCLK / 4);
    sample();
  end

  // ---------------------------------------------------------------- the host
  // Raise START (MODE set a host cycle before) and hold it until BUSY is seen high at a host
  // edge; drop it there unless keep is set. A START not accepted within 8 clocks (counted
  // while RST_N is high) fails.
  task automatic host_start(input logic mode, input string what, input bit keep = 0);
    int n;
    conv_case = what;
    @(posedge HCLK) MODE = mode;
    @(posedge HCLK) begin
      START = 1'b1;
      if (BUSY !== 1'b1) start_req = 1;
    end
    n = 0;
    do begin
      @(posedge HCLK);
      if (RST_N === 1'b1) n++;
    end while (BUSY !== 1'b1 && n < int'(8 * TCLK / THOST));
    if (BUSY !== 1'b1) fail($sformatf("%s: START not accepted within 8 clocks of RST_N high", what));
    if (!keep) START = 1'b0;
  endtask

  // wait for the conversion to be judged at DONE; none within the settling wait, N and a
  // margin of 16 clocks fails
  task automatic wait_done(input int n);
    int c0, k;
    c0 = convs_done;
    k = 0;
    while (convs_done == c0 && k < WAIT_MIN + n + 16) begin
      @(posedge CLK);
      k++;
    end
    if (convs_done == c0) fail($sformatf("%s: no DONE within %0d clocks", conv_case, k));
    @(posedge CLK);
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge CLK);
  endtask

  // idle with DONE high for n clocks: the bench's monitors judge it
  task automatic hold_idle(input int n, input string what);
    clocks(n);
    if (BUSY !== 1'b0 || DONE !== 1'b1)
      fail($sformatf("%s: after %0d idle clocks BUSY %b DONE %b, expected 0 1", what, n, BUSY, DONE));
  endtask

  // ---------------------------------------------------------------- the cases
  initial begin
    #10 EN = 1'b1;                // front end powered from the start; mu settles under RST_N

    // power-up before RST_N: reported, not judged
    repeat (3) begin
      @(posedge CLK) #(TCLK / 4);
      $display("power-up, RST_N not yet applied, %0.1f us: COUNT %b DONE %b BUSY %b LOOP_RST %b",
               $realtime / 1000.0, COUNT, DONE, BUSY, LOOP_RST);
    end

    // reset test: RST_N low for 100 clocks (checked at each sample), released off the edges
    #(TCLK / 4) RST_N = 1'b0;
    clocks(100);
    #(TCLK / 3) RST_N = 1'b1;

    // R21: START one host cycle after RST_N's release, held only until BUSY, MODE 0
    host_start(1'b0, "R21: START right after RST_N, held until BUSY, MODE 0");
    wait_done(256);

    // MODE 1; MODE changed once BUSY is high (latched); START held across the end
    MU = 0.55;
    host_start(1'b1, "MODE 1, MODE changed after BUSY, START held across the end", 1);
    MODE = 1'b0;
    wait_done(4096);
    hold_idle(40, "START held high after DONE");
    START = 1'b0;
    clocks(5);

    // MODE 0 again; STARTs while BUSY (in the settling wait and while counting) are ignored
    MU = 0.70;
    host_start(1'b0, "MODE 0, STARTs while BUSY");
    clocks(6);
    START = 1'b1;
    clocks(4);
    START = 1'b0;
    wait (LOOP_RST === 1'b0);
    clocks(60);
    #(TCLK / 5) START = 1'b1;
    clocks(3);
    START = 1'b0;
    wait_done(256);
    hold_idle(40, "after STARTs while BUSY");

    // RST_N mid-conversion (applied while CLK is low), then a new START
    MU = 0.65;
    host_start(1'b1, "MODE 1, RST_N mid-conversion");
    wait (LOOP_RST === 1'b0);
    clocks(200);
    @(negedge CLK) #(TCLK / 7) RST_N = 1'b0;
    clocks(5);
    #(TCLK / 3) RST_N = 1'b1;
    clocks(3);
    if (DONE !== 1'b0 || BUSY !== 1'b0 || LOOP_RST !== 1'b1 || COUNT !== 13'd0)
      fail("after RST_N mid-conversion: outputs not at their reset values");
    host_start(1'b0, "new START after RST_N mid-conversion, MODE 0");
    wait_done(256);

    // START raised while RST_N is low, held until BUSY
    clocks(10);
    #(TCLK / 3) RST_N = 1'b0;
    clocks(3);
    fork
      host_start(1'b0, "START raised while RST_N low, held until BUSY");
      begin
        clocks(4);
        #(TCLK / 3) RST_N = 1'b1;
      end
    join
    wait_done(256);

    // START during the front end's start-up: front end off, then on, START a host cycle later
    clocks(10);
    EN = 1'b0;
    MU = 0.60;
    clocks(20);
    EN = 1'b1;
    host_start(1'b0, "START during the front end's start-up, MODE 0");
    wait_done(256);
    if (mu_moved < 0.02)
      fail($sformatf("start-up case: mu moved only %0.4f over the conversion (front end settled)", mu_moved));

    // the ends of the architecture's mu range
    MU = 0.42;
    clocks(10);
    host_start(1'b0, "mu 0.42, MODE 0");
    wait_done(256);
    MU = 0.80;
    clocks(10);
    host_start(1'b0, "mu 0.80, MODE 0");
    wait_done(256);
    clocks(10);

    if (conv_n != 9) fail($sformatf("%0d conversions accepted, the cases start 9", conv_n));
    if (convs_done != 8) fail($sformatf("%0d conversions ended in DONE, 8 expected (one was reset)", convs_done));
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("tb_bq_ctrl finished");
    $finish;
  end

  // watchdog, by clock count: the bench stops without its finish line
  initial begin
    repeat (CLOCK_LIMIT) @(posedge CLK);
    $display("tb_bq_ctrl: watchdog, %0d clocks passed before the cases ended", CLOCK_LIMIT);
    $finish;
  end
endmodule
