# Taps every 12 um, and one at each end of every row
# tapcell staggers the rows, so inner rows get a tap only every 24 um, and no row gets one at its
# ends unless the tap is also the endcap. Each diffusion then lies within 12 um sideways and half
# a row (2.04 um) upright of a tap in its own row, 12.2 um at worst, and the 2.8 um left of the
# kit's 15 um (LU.2, LU.3) covers taps moved to a free site and a reach measured from the contact.
tapcell -distance 12 -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(TAP_CELL_NAME)
