"""fill_1: rails, well and implants; no devices."""
import hdl21 as h


@h.module
class fill_1:
    VPWR, VGND, VPB, VNB = h.Inouts(4)
