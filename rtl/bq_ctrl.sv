// bq_ctrl: conversion control of bisque-sense (architecture, Blocks: bq_ctrl).
//
// START is synchronised to CLK and accepted on its rising edge while no conversion runs.
// An accepted START latches MODE (0: 256 clocks, 1: 4096 clocks), raises BUSY, drops DONE
// and holds LOOP_RST through a settling wait of 32 clocks. The loop reset is released on
// the falling CLK edge that ends P1 (P1 is high while CLK is high, bq_clkgen), so it never
// falls inside P2: the P2 after it is integration 0, made with the latch's preset bit.
// The comparator decides on each rising CLK edge (P1 rising) and its bit is settled long
// before the next rising edge, where it is sampled: decision k is counted on the (k + 1)-th
// rising edge after the release. After N decisions COUNT is loaded, BUSY falls and DONE
// rises; DONE stays high until the next START is accepted. RST_N resets asynchronously and
// is released through two flops; after it DONE and BUSY are low and LOOP_RST is high.
// The host holds START until BUSY is high, then waits for DONE (design review R21): a
// START shorter than the synchroniser's latency would otherwise be lost.
`timescale 1ns / 1ps

module bq_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        MODE,
    input  logic        BS,
    output logic [12:0] COUNT,
    output logic        DONE,
    output logic        BUSY,
    output logic        LOOP_RST
);
  localparam int WAIT_CLOCKS = 32;

  typedef enum logic [1:0] {IDLE = 2'd0, SETTLE = 2'd1, RUN = 2'd2} state_t;

  // reset: asserted at once, released on CLK through two flops
  logic rst_q1, rst_n_s;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {rst_n_s, rst_q1} <= 2'b00;
    else        {rst_n_s, rst_q1} <= {rst_q1, 1'b1};

  // START: two-flop synchroniser and a rising-edge detector
  logic start_q1, start_s, start_d;
  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) {start_d, start_s, start_q1} <= 3'b000;
    else          {start_d, start_s, start_q1} <= {start_s, start_q1, START};
  wire start_rise = start_s & ~start_d;

  state_t      state;
  logic        mode_q;       // 1: 4096 clocks
  logic [4:0]  wait_cnt;     // settling wait, clocks in SETTLE
  logic [12:0] k;            // rising edges in RUN: decision k is counted at k
  logic [12:0] ones;

  wire [12:0] last = mode_q ? 13'd4096 : 13'd256;

  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) begin
      state    <= IDLE;
      mode_q   <= 1'b0;
      wait_cnt <= '0;
      k        <= '0;
      ones     <= '0;
      COUNT    <= '0;
      DONE     <= 1'b0;
      BUSY     <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start_rise) begin
            state    <= SETTLE;
            mode_q   <= MODE;
            wait_cnt <= '0;
            BUSY     <= 1'b1;
            DONE     <= 1'b0;
          end
        SETTLE: begin
          wait_cnt <= wait_cnt + 5'd1;
          if (wait_cnt == 5'(WAIT_CLOCKS - 1)) begin
            state <= RUN;
            k     <= '0;
            ones  <= '0;
          end
        end
        RUN: begin
          k <= k + 13'd1;
          // k = 0: decision 1 is being taken on this edge; from k = 1 on, BS holds decision k
          if (k == last) begin
            COUNT <= ones + {12'd0, BS};
            BUSY  <= 1'b0;
            DONE  <= 1'b1;
            state <= IDLE;
          end else if (k != 13'd0) begin
            ones <= ones + {12'd0, BS};
          end
        end
        default: state <= IDLE;
      endcase
    end

  // loop reset, released and raised on the falling edge (outside P2)
  always_ff @(negedge CLK or negedge rst_n_s)
    if (!rst_n_s) LOOP_RST <= 1'b1;
    else          LOOP_RST <= (state != RUN);
endmodule
