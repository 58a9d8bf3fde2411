# bq_ctrl flow hook, sourced before each legalisation (detailed placement, the tree, the
# post-place repair and the global route's repair): a tie cell (sky130_fd_sc_hd__conb_1)
# beside some cells breaks npc.2, so it gets one site of padding on each side. Master
# padding stands above the flow's global padding, which each step sets after this hook.
set bq_conb [[ord::get_db] findMaster sky130_fd_sc_hd__conb_1]
if { $bq_conb != "NULL" } {
  set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
}
