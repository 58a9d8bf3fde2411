conv4096: whole bq_afe with bq_ctrl (d_cosim), one 4096-clock conversion (MODE 1) after the PTAT has settled
* run once, outside CI (make convert4096); figures by benches/conv_post.py as in conv256
* the count from bq_ctrl's COUNT at DONE and checks it against the bits at the comparator
.include cells/bq_sdm.spice
.include cells/bq_afe.spice
.param trim=32
.include benches/afe_board.inc
* host: RST_N released at 1 us, START from 1.5 us, held past BUSY (rises at 10.5 us) to 12 us;
* LOOP_RST is released after the 32-clock settling wait, at 75.5 us, and DONE rises at 8268.5 us
.param t_rstn=1u t_start=1.5u t_start_end=12u mode=1 t_stop=8270u
.include benches/ctrl_board.inc
.include benches/conv_ctrl.inc
.end
