"""saff_nand_1: the conventional sense-amplifier flip-flop with a NAND SR latch.

"An efficient Sense amplifier based Flip-Flop design", section III.A (Fig. 4): a precharged sense
stage turns the rising clock edge into a low-going pulse on SET (D=1) or RESET (D=0);
a latch of two cross-coupled NAND2 holds the result as Q and QB.

Sizes (the template's devices: nfet_01v8_lvt, pfet_01v8; W >= 0.42 um, L 0.15 um,
fingers of 0.42 um where more is wanted).  Why each is what it is:
- Every device starts at the minimum, 0.42 um: the paper's design is minimum-sized,
  and SET, RESET and the clock are the nodes whose capacitance costs energy each cycle.
- The clock foot (foot) has two fingers (0.84 um): it carries the evaluation current of
  whichever side discharges, so at 0.5 V, where the lvt nfets work in subthreshold, it
  sets how fast the three-high stack wins against the precharge pfets' leakage.  In the
  layout its two fingers sit either side of one VGND contact with the input pair's
  shared node NF outside them, which is also what keeps NF's wiring short.
- The cross-coupled nfets (set_nx, reset_nx), the input pair (in_d, in_db) and the
  bridge nfet (bridge, the paper's M6) stay at 0.42 um: wider input or cross-coupled
  devices add capacitance on SET, RESET, D and DB for little speed, and the bridge only
  keeps the stack's midpoints from floating when D changes during evaluation.
- The precharge and cross-coupled pfets stay at 0.42 um: they only restore SET and RESET
  during the clock's low half, which is long at both supplies the cell is made for.
- The D inverter is minimum-sized: DB drives one 0.42 um gate.
- The NAND latch is ratioless (no fight), but at 0.5 V it must finish flipping while
  CLK is still high: when the precharge brings SET (RESET) back up, Q (QB) holds only
  if the other output has already fallen.  The pfets that SET and RESET drive (q_pset,
  qb_preset) pull Q or QB up into the output's load and start that flip, so they have
  two fingers (0.84 um): on the extracted cell with an FO4 load this moved the lowest
  working supply at tt from 0.51 V to below 0.50 V at 1 MHz.  The feedback pfets and
  the nfet stacks stay at 0.42 um: stronger feedback pfets fight the flip.
"""
import hdl21 as h
import sky130_hdl21.primitives as s
from sky130_hdl21 import MosParams as P

L = 0.15
W = 0.42                       # every finger


def nfet(fingers: int = 1):
    return s.NMOS_1p8V_LOW(P(w=round(W * fingers, 3), l=L, nf=fingers))


def pfet(fingers: int = 1):
    return s.PMOS_1p8V_STD(P(w=round(W * fingers, 3), l=L, nf=fingers))


@h.module
class sense_stage:
    """Precharged sense amplifier: SET or RESET falls on the rising CLK edge."""
    CLK, D = h.Inputs(2)
    SET, RESET = h.Outputs(2)          # active low: SET falls when D=1 at the edge
    DB = h.Output()                    # D inverted (saff_ccmos_1's latch gates its guards with D and DB)
    VPWR, VGND, VPB, VNB = h.Inouts(4)
    NL, NR, NF = h.Signals(3)          # left and right stack midpoints; clock foot
    # D inverter
    inv_n = nfet()(d=DB, g=D, s=VGND, b=VNB)
    inv_p = pfet()(d=DB, g=D, s=VPWR, b=VPB)
    # precharge while CLK is low (the paper's M11, M12)
    set_pre = pfet()(d=SET, g=CLK, s=VPWR, b=VPB)
    reset_pre = pfet()(d=RESET, g=CLK, s=VPWR, b=VPB)
    # cross-coupled inverters between SET and RESET
    set_px = pfet()(d=SET, g=RESET, s=VPWR, b=VPB)
    reset_px = pfet()(d=RESET, g=SET, s=VPWR, b=VPB)
    set_nx = nfet()(d=SET, g=RESET, s=NL, b=VNB)
    reset_nx = nfet()(d=RESET, g=SET, s=NR, b=VNB)
    # input pair, the always-on bridge (M6) and the clock foot
    in_d = nfet()(d=NL, g=D, s=NF, b=VNB)
    in_db = nfet()(d=NR, g=DB, s=NF, b=VNB)
    bridge = nfet()(d=NL, g=VPWR, s=NR, b=VNB)
    foot = nfet(2)(d=NF, g=CLK, s=VGND, b=VNB)


@h.module
class nand_sr_latch:
    """Two cross-coupled NAND2: Q = !(SET & QB), QB = !(RESET & Q)."""
    SET, RESET = h.Inputs(2)
    Q, QB = h.Outputs(2)
    VPWR, VGND, VPB, VNB = h.Inouts(4)
    XQ, XQB = h.Signals(2)             # the nfet stacks' midpoints
    q_pset = pfet(2)(d=Q, g=SET, s=VPWR, b=VPB)
    q_pqb = pfet()(d=Q, g=QB, s=VPWR, b=VPB)
    q_nqb = nfet()(d=Q, g=QB, s=XQ, b=VNB)      # the late input (QB) next to the output
    q_nset = nfet()(d=XQ, g=SET, s=VGND, b=VNB)
    qb_preset = pfet(2)(d=QB, g=RESET, s=VPWR, b=VPB)
    qb_pq = pfet()(d=QB, g=Q, s=VPWR, b=VPB)
    qb_nq = nfet()(d=QB, g=Q, s=XQB, b=VNB)
    qb_nreset = nfet()(d=XQB, g=RESET, s=VGND, b=VNB)


@h.module
class saff_nand_1:
    CLK, D = h.Inputs(2)
    Q, QB = h.Outputs(2)
    VPWR, VGND, VPB, VNB = h.Inouts(4)
    SET, RESET, DB = h.Signals(3)
    sense = sense_stage()(CLK=CLK, D=D, SET=SET, RESET=RESET, DB=DB, VPWR=VPWR, VGND=VGND, VPB=VPB, VNB=VNB)
    latch = nand_sr_latch()(SET=SET, RESET=RESET, Q=Q, QB=QB, VPWR=VPWR, VGND=VGND, VPB=VPB, VNB=VNB)
