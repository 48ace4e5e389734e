"""inv_1: Y = !A.  nfet_01v8_lvt 0.42/0.15, pfet_01v8 0.74/0.15."""
import hdl21 as h
import sky130_hdl21.primitives as s
from sky130_hdl21 import MosParams as P


@h.module
class inv_1:
    A = h.Input()
    Y = h.Output()
    VPWR, VGND, VPB, VNB = h.Inouts(4)
    mn = s.NMOS_1p8V_LOW(P(w=0.42, l=0.15))(d=Y, g=A, s=VGND, b=VNB)
    mp = s.PMOS_1p8V_STD(P(w=0.74, l=0.15))(d=Y, g=A, s=VPWR, b=VPB)
