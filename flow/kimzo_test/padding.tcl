# conb_1 beside some cells breaks the kit's npc.2 spacing, so it is kept a site apart from its
# neighbours in every legalisation
# the padding lives in the session, not in the database, so each stage sets it again
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
