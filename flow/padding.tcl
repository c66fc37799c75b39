# the tie cell keeps a free site on each side, because conb_1 right beside some cells breaks npc.2
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
