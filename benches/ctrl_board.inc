* ctrl_board: bq_ctrl beside bq_afe in the whole-circuit decks, run in Icarus through
* d_cosim (architecture, Logic and flow). The deck compiles rtl/bq_ctrl.sv with
* benches/ctrl_cosim.sv into bq_ctrl.vvp in its run folder before the transient.
* Needs from the deck: nodes clk, bs, loop_rst; .param vdd, t_rstn, t_start, t_start_end, mode.
* host: RST_N low until t_rstn, START from t_start until t_start_end (held until BUSY is
* high, design review R21), MODE from .param mode (0: 256 clocks, 1: 4096 clocks)
vrstn rstn 0 pwl(0 0 {t_rstn} 0 {t_rstn+2n} {vdd})
vstart start 0 pwl(0 0 {t_start} 0 {t_start+2n} {vdd} {t_start_end} {vdd} {t_start_end+2n} 0)
vmode mode 0 {vdd*mode}
* logic levels at VDD/2
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["bq_ctrl.vvp"]
actl_in [clk rstn start mode bs] [d_clk d_rstn d_start d_mode d_bs] ctrl_in
actl [d_clk d_rstn d_start d_mode d_bs]
+ [d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_busy d_lrst] ctrl_rtl
actl_out [d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_busy d_lrst]
+ [c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done busy loop_rst] ctrl_out
