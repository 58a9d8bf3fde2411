* board_clock: the board's clock into CLK (architecture, bench reference), for bq_afe
* (afe_board.inc) and for bq_ctrl alone (power_ctrl.sp): 500 kHz, 50 ohm, 2 ns edges, 2 pF
vck ck_src 0 pulse(0 {vdd} 0.5u 2n 2n 998n 2u)
rck ck_src clk 50
cck clk 0 2p
