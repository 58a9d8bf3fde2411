// ctrl_cosim: bq_ctrl as ngspice's d_cosim sees it (Icarus, simulation "ivlng"): one input
// and one output vector (tool notes: d_cosim keeps port order only that way). A vector is
// listed most significant bit first in the deck's d_cosim instance.
//   din  = {CLK, RST_N, START, MODE, BS}
//   dout = {COUNT[12:0], DONE, BUSY, LOOP_RST}
// Bench support only: the product is rtl/bq_ctrl.sv, which this wraps unchanged.
`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [4:0]  din,
    output logic [15:0] dout
);
  logic [12:0] count;
  logic        done, busy, loop_rst;

  bq_ctrl u_ctrl (
      .CLK(din[4]), .RST_N(din[3]), .START(din[2]), .MODE(din[1]), .BS(din[0]),
      .COUNT(count), .DONE(done), .BUSY(busy), .LOOP_RST(loop_rst)
  );

  assign dout = {count, done, busy, loop_rst};
endmodule
