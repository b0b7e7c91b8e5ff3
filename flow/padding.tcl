# ------------------------------------------------------------------------------
# padding.tcl    tie cell padding before each legalisation
# ------------------------------------------------------------------------------
# A conb_1 placed against some cells breaks the kit's npc.2 spacing, so every
# tie cell keeps one site free on either side.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
