# ==============================================================================
# tapcell.tcl  taps and end caps of the Tuvex platform
# ==============================================================================

# The library is tapless, so tuvex__tap_1 ties the N-well and the substrate
# at both ends of every row and at a fixed pitch in between. Tapcell rounds
# the pitch down to whole tap widths (1.44 um). With a distance of 14.4 um the
# first and last rows get a tap every 14.4 um, which leaves 27 sites between
# taps, the width of the flip-flops tuvex__dff_tg_1 and tuvex__dff_c2mos_1.
# The 36 sites of tuvex__dff_tspc_1 fit only the other rows, which get a tap
# every 28.8 um, staggered by 14.4 um against the rows beside them, and the
# placer keeps it out of the first and last.
#
# Every diffusion then lies within 14.4 um of a tap contact in its own row
# and within 7.2 um of one in its well band, which rows that share a rail
# have in common. That is inside the 15 um of LU.2 and LU.3, which Magic's
# full rules judge on the routed block.
tapcell \
  -distance 14.4 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
