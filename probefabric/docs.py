"""Generated documents: docs/template.md (from template.py) and each cell's datasheet.md."""
from __future__ import annotations

from pathlib import Path

from . import ROOT, template as T


def template_md() -> str:
    rows = [
        ("row height", f"{T.ROW_H:.2f} um = {T.N_TRACKS} tracks of {T.TRACK} um", "template"),
        ("site", f"{T.SITE_NAME}, {T.SITE_W} um wide (also the poly pitch)", "template"),
        ("stick grid", f"columns {T.GRID_X} um, levels {T.GRID_Y} um", "template"),
        ("met1 rails", f"VGND and VPWR, {T.RAIL_M1_W} um wide, centred on the row edges; li1 rail {T.RAIL_LI_W} um under each, one mcon per site", "template"),
        ("pins", f"on li1; x on the {T.SITE_W} um li1 grid (offset {T.GRID_X}), y on the {T.TRACK} um track grid (offset {T.TRACK / 2})", "template"),
        ("n-well", f"from y = {T.NWELL_Y} um to the top edge, full cell width", "diff/tap.8, diff/tap.9"),
        ("nsdm / psdm", f"nsdm below y = {T.NWELL_Y} um, psdm above; tap cell: nsdm {0}-{T.TAP_PSDM_Y[0]}, psdm {T.TAP_PSDM_Y[0]}-{T.TAP_PSDM_Y[1]}, nsdm {T.TAP_NSDM_Y[0]}-{T.TAP_NSDM_Y[1]}, psdm {T.TAP_NSDM_Y[1]}-{T.ROW_H} um", "nsdm.1/2, psdm.1/2"),
        ("lvtn", f"y = {T.LVTN_BOT}-{T.NWELL_Y} um in every cell", "lvtn.4b"),
        ("areaid.standardc, prBoundary", "the whole cell", "template"),
        ("n diffusion", f"from y = {T.NDIFF_BOT} um up, W {T.W_MIN}-{T.WN_MAX} um per finger", "diff/tap.9"),
        ("p diffusion", f"down from y = {T.PDIFF_TOP} um, W {T.W_MIN}-{T.WP_MAX} um per finger", "diff/tap.8, licon.9, licon.14"),
        ("gate contact row", f"y = {T.PCON_Y} um", "licon.9, licon.14"),
        ("devices", f"{T.NFET}, {T.PFET} (configuration pull-ups {T.PFET_HVT}); L = {T.GATE_L} um, W >= {T.W_MIN} um", "kit model bins"),
        ("p-tap / n-tap (tap_1)", f"y = {T.PTAP_Y[0]}-{T.PTAP_Y[1]} um / {T.NTAP_Y[0]}-{T.NTAP_Y[1]} um", "licon.7, diff/tap.11"),
        ("tap spacing", f"tap_1 at most every {T.TAP_MAX_SPACING:g} um in a row (tapcell -distance {T.TAP_DISTANCE:g}, checkerboard): every diffusion within {T.TAP_DISTANCE:g} um of a tap", f"LU.2/LU.3: {T.LU_MAX_DIST:g} um"),
    ]
    out = ["# The probefabric template", "",
           "Generated from `probefabric/template.py` by `make lib`; do not edit. Heights are from the row's bottom (VGND) edge.", "",
           "| figure | value | from |", "|---|---|---|"]
    out += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    out += ["", "It does not abut sky130_fd_sc_hd (2.72 um rows, site unithd).", ""]
    return "\n".join(out)


def write_template_md() -> Path:
    p = ROOT / "docs" / "template.md"
    p.write_text(template_md())
    return p
