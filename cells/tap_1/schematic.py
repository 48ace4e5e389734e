"""tap_1: well taps only; the n-well is VPWR and the p-substrate VGND."""
import hdl21 as h


@h.module
class tap_1:
    VPWR, VGND = h.Inouts(2)
