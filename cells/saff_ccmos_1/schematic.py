"""saff_ccmos_1: the sense-amplifier flip-flop with a glitch-free clocked-CMOS output latch.

"An efficient Sense amplifier based Flip-Flop design", section III.C, second approach (Fig. 13): the
sense stage of saff_nand_1 (the same hdl21 module, `sense_stage`, taken from
cells/saff_nand_1/schematic.py) drives a latch of 16 transistors, `ccmos_latch`.  The
paper gives no netlist; how each of our devices maps to its words ("a cross coupled
inverter pair ... four extra transistors to drive the flip flop from one state to another,
and to provide synchronization", "the speed-up network M13-14", "two NMOS transistor ...
in which the inputs are D and DB"):
- the pull-ups q_pu (gate SET) and qb_pu (gate RESET): the sense stage's low-going SET
  raises Q, RESET raises QB (two stages from the clock edge, L->H);
- the speed-up networks q_pd_clk + q_pd_set and qb_pd_clk + qb_pd_reset: while CLK is high
  and SET is still at its precharged high (the edge has come, and SET will stay high when
  D = 0), Q is pulled down at once: one stage from the clock edge, H->L ("the output latch
  immediately catches the precharged value at the rising edge");
- the two guard NMOS q_guard (gate DB) and qb_guard (gate D), in series with the speed-up
  networks.  Why: with D = Q = 1 at the rising edge, SET is still high until the sense
  stage pulls it down, and without q_guard the speed-up network would pull Q down for
  that time (a glitch).  With D = 1, DB = 0 and q_guard is off.  The mirror: D = 0,
  QB = 1, RESET still high, qb_guard (gate D = 0) off;
- the cross-coupled (feedback) inverter pair: q_kp/q_kn (input QB, output Q) and
  qb_kp/qb_kn (input Q, output QB), which hold Q and QB while the sense stage precharges
  (the flip-flop is static);
- the four synchronising switches, the clocked-CMOS part: q_kp_clk and qb_kp_clk (gate
  CLK) in series with the inverters' pfets, off while CLK is high, so that a speed-up
  network never fights a keeper pfet; q_kn_set and qb_kn_reset (gates SET, RESET) in series
  with the inverters' nfets, off while q_pu or qb_pu pulls the same output up.  No pull-up
  ever fights a pull-down: the latch is ratioless.  (How far each output's delay moves
  with the other output's load is measured, not assumed: docs/flip-flops.md.)
The series order inside each stack is the layout's (the stick file's diffusion strips:
CLK next to the output, the guard next to VGND); LVS compares it as drawn.

Sizes, as for saff_nand_1 (the sense stage is saff_nand_1's; n fingers 0.42 um):
- Every latch nfet is minimum-sized: the latch is ratioless, so no device must overpower
  another, and each latch gate loads SET, RESET, CLK, D or DB.
- q_pu and qb_pu, the pfets that SET and RESET drive, have two fingers, as q_pset and
  qb_preset of saff_nand_1: they alone pull Q or QB up into the output's load, and at
  0.5 V they must have moved it before the clock falls and the keepers take over.
- The latch's pfets are one p strip WP_LATCH = 0.57 um wide, the widest that keeps its
  licon.9 + psdm.5a distance from the gate contacts at level 7 (template.py).  Why: on the
  extracted cell (tt, 1 MHz, FO4) the 0.42 um strip worked down to 0.51 V only: the
  latch's four clock gates and its wiring slow the inv_1-driven clock edge and SET/RESET,
  and Q had not risen far enough when the clock fell.  With 0.57 um the cell passes at
  0.50 V when checked alone but not in the stated VDD sweep, which gives 0.51 V (UNMET.md):
  the latch has only just flipped when the clock falls.  A third pull-up finger gave the
  same; weaker keepers did worse.  Beyond this the limit is the shared sense stage and
  the load the latch puts on SET, RESET and CLK.
"""
import hdl21 as h
import sky130_hdl21.primitives as s
from sky130_hdl21 import MosParams as P

from probefabric import cells

nand = cells.schematic_module("saff_nand_1")
sense_stage, nfet = nand.sense_stage, nand.nfet
WP_LATCH = 0.57                # the latch's p strip (see the sizes above)


def pfet(fingers: int = 1):
    return s.PMOS_1p8V_STD(P(w=round(WP_LATCH * fingers, 3), l=nand.L, nf=fingers))


@h.module
class ccmos_latch:
    """The clocked-CMOS output latch with its two guard NMOS (16 transistors)."""
    CLK, SET, RESET, D, DB = h.Inputs(5)   # SET, RESET active low (from the sense stage)
    Q, QB = h.Outputs(2)
    VPWR, VGND, VPB, VNB = h.Inouts(4)
    XQ, GQ, XQB, GQB = h.Signals(4)        # the pull-down stacks' inner nodes
    PQ, YQ, PQB, YQB = h.Signals(4)        # the keepers' inner nodes
    # Q: pulled up by SET; pulled down while CLK is high and SET still high (D = 0:
    # one stage from the edge), through the guard (gate DB); held by a clocked inverter of QB
    q_pu = pfet(2)(d=Q, g=SET, s=VPWR, b=VPB)
    q_pd_clk = nfet()(d=Q, g=CLK, s=XQ, b=VNB)
    q_pd_set = nfet()(d=XQ, g=SET, s=GQ, b=VNB)
    q_guard = nfet()(d=GQ, g=DB, s=VGND, b=VNB)
    q_kp = pfet()(d=Q, g=QB, s=PQ, b=VPB)
    q_kp_clk = pfet()(d=PQ, g=CLK, s=VPWR, b=VPB)
    q_kn = nfet()(d=Q, g=QB, s=YQ, b=VNB)
    q_kn_set = nfet()(d=YQ, g=SET, s=VGND, b=VNB)
    # QB: the mirror (RESET for SET, guard gate D, the clocked inverter of Q)
    qb_pu = pfet(2)(d=QB, g=RESET, s=VPWR, b=VPB)
    qb_pd_clk = nfet()(d=QB, g=CLK, s=XQB, b=VNB)
    qb_pd_reset = nfet()(d=XQB, g=RESET, s=GQB, b=VNB)
    qb_guard = nfet()(d=GQB, g=D, s=VGND, b=VNB)
    qb_kp = pfet()(d=QB, g=Q, s=PQB, b=VPB)
    qb_kp_clk = pfet()(d=PQB, g=CLK, s=VPWR, b=VPB)
    qb_kn = nfet()(d=QB, g=Q, s=YQB, b=VNB)
    qb_kn_reset = nfet()(d=YQB, g=RESET, s=VGND, b=VNB)


@h.module
class saff_ccmos_1:
    CLK, D = h.Inputs(2)
    Q, QB = h.Outputs(2)
    VPWR, VGND, VPB, VNB = h.Inouts(4)
    SET, RESET, DB = h.Signals(3)
    sense = sense_stage()(CLK=CLK, D=D, SET=SET, RESET=RESET, DB=DB, VPWR=VPWR, VGND=VGND, VPB=VPB, VNB=VNB)
    latch = ccmos_latch()(CLK=CLK, SET=SET, RESET=RESET, D=D, DB=DB, Q=Q, QB=QB,
                          VPWR=VPWR, VGND=VGND, VPB=VPB, VNB=VNB)
