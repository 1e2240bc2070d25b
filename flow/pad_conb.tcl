# Pads every sky130_fd_sc_hd__conb_1 by one site on each side before a legalisation: beside
# some cells it breaks npc.2 (sky130hd trap). Sourced by ORFS hooks and flow/post_cts.tcl.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
