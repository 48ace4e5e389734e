"""buf_2: X = A.  An input inverter (nfet_01v8_lvt 0.42, pfet_01v8 0.74: inv_1's sizes)
drives an output inverter of two fingers (nfet 2 x 0.42, pfet 2 x 0.74: twice inv_1)."""
import hdl21 as h
import sky130_hdl21.primitives as s
from sky130_hdl21 import MosParams as P

L = 0.15
WN, WP = 0.42, 0.74            # one finger: the template's widest n and p rows


@h.module
class buf_2:
    A = h.Input()
    X = h.Output()
    VPWR, VGND, VPB, VNB = h.Inouts(4)
    An = h.Signal()            # the input inverter's output
    mn_in = s.NMOS_1p8V_LOW(P(w=WN, l=L))(d=An, g=A, s=VGND, b=VNB)
    mp_in = s.PMOS_1p8V_STD(P(w=WP, l=L))(d=An, g=A, s=VPWR, b=VPB)
    mn_out = s.NMOS_1p8V_LOW(P(w=round(2 * WN, 3), l=L, nf=2))(d=X, g=An, s=VGND, b=VNB)
    mp_out = s.PMOS_1p8V_STD(P(w=round(2 * WP, 3), l=L, nf=2))(d=X, g=An, s=VPWR, b=VPB)
