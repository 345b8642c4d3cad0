# Hodra sequencer tie-cell padding

# Keep a free site each side of conb_1 before every legalisation
# The flow's global padding does not cover it, and conb_1 beside some cells breaks npc.2.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
