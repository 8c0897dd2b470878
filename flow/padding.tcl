# ---------------------------------------------------------------------------
# padding.tcl   site padding for the tie cell
# ---------------------------------------------------------------------------
# A conb_1 placed against some neighbours breaks npc.2 in the kit's DRC, so
# it keeps one site clear on each side. The padding lasts for the session,
# and every stage that legalises sources this file first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
