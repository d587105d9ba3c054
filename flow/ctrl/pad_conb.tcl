# Keep one site free either side of every tie cell (sky130_fd_sc_hd__conb_1): beside some
# cells its shapes break the kit's npc.2 spacing. Sourced before each legalisation; the
# stock scripts' own -global padding does not override a master's.
set conb [[ord::get_db] findMaster sky130_fd_sc_hd__conb_1]
if { $conb != "NULL" } {
  set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
}
