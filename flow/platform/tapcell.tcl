# Well taps: tap_1 every 2 x PF_TAP_DISTANCE um in each row, checkerboarded, so
# every diffusion is within PF_TAP_DISTANCE of a tap (LU.2 asks < 15 um).
tapcell \
  -distance $::env(PF_TAP_DISTANCE) \
  -tapcell_master "$::env(TAP_CELL_NAME)"
