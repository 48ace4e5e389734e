"""Generated documents: docs/template.md (from template.py) and each cell's datasheet.md."""
from __future__ import annotations

from pathlib import Path

from . import ROOT, kit, template as T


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


# --- datasheets ---------------------------------------------------------------------

# The stated operating point of every datasheet delay is probefabric/template.py's STATED,
# where the Liberty characterizer and the benches read it too.
from .template import STATED  # noqa: E402


def _table_at(tables: dict, kind: str, slew: float, load: float) -> float:
    from . import liberty
    return liberty.interp(tables[kind], slew, load)


def _cell_toml(cell: str) -> dict:
    from . import cells
    return cells.meta(cell)


def kit_cell(cell: str) -> str | None:
    """The kit's cell we compare with: cell.toml's [kit] cell (a flip-flop's counterpart,
    e.g. dfxtp_1), else the kit's cell of the same name (sky130_fd_sc_hd__<cell>), if any."""
    name = "sky130_fd_sc_hd__" + _cell_toml(cell).get("kit", {}).get("cell", cell)
    return name if f'cell ("{name}")' in kit.hd_lib().read_text() else None


def area_aim(cell: str) -> tuple[float, float, float, float | None] | None:
    """(our area, the kit cell's Liberty area, ratio, aimed ratio or None) in um2, or None
    when the kit has no counterpart."""
    from . import cells
    name = kit_cell(cell)
    if not name:
        return None
    ours = round(cells.layout(cell).width * T.ROW_H, 4)
    theirs = float(kit.hd_cell(name)["area"])
    return ours, theirs, round(ours / theirs, 3), _cell_toml(cell).get("kit", {}).get("area_aim")


def _hd_tables(hd) -> dict:
    """{table kind: table} of a one-arc kit cell: its timing and internal-power tables."""
    from . import liberty
    out = {}
    for p in hd.get_groups("pin"):
        for t in p.get_groups("timing"):
            out.update({g.group_name: liberty._table(g) for g in t.groups})
        for ip in p.get_groups("internal_power"):
            out.update({g.group_name: liberty._table(g) for g in ip.groups})
    return out


def _hd_models(name: str) -> list[str]:
    """The device models of a kit cell, from the kit's SPICE netlist."""
    import re
    m = re.search(rf"^\.subckt {re.escape(name)}\b.*?^\.ends", kit.hd_spice().read_text(), re.M | re.S)
    if not m:
        raise ValueError(f"{kit.hd_spice()}: no .subckt {name}")
    return sorted({t.replace("sky130_fd_pr__", "") for t in m.group(0).split() if t.startswith("sky130_fd_pr__")})


def area_row(cell: str, kit_name: str, ratio: float) -> str:
    """The first two columns of the UNMET.md row of an area aim not met."""
    return f"| {cell} area / {kit_name.removeprefix('sky130_fd_sc_hd__')} area | {ratio:.3f}"


def area_problems(cell: str, kit_name: str, ratio: float, aim: float, unmet_text: str) -> list[str]:
    """An area above its aim must be a row of UNMET.md with the measured ratio; one within it
    must not be."""
    row = area_row(cell, kit_name, ratio)
    listed = [l for l in unmet_text.splitlines() if l.startswith(f"| {cell} area /")]
    if ratio > aim + 1e-9:
        if not any(l.startswith(row) for l in listed):
            return [f"{cell}: area {ratio:.3f} x {kit_name} is above the aim {aim:g} and UNMET.md has no row '{row} ...'"]
    elif listed:
        return [f"{cell}: area {ratio:.3f} x {kit_name} meets the aim {aim:g} but UNMET.md still lists it"]
    return []


def datasheet_md(cell: str) -> str:
    from . import cells, liberty, schematic, sim, vddmin
    lay = cells.layout(cell)
    area = lay.width * T.ROW_H
    devs = schematic.devices(cell)
    kind = {"core": "logic cell", "welltap": "well tap", "spacer": "fill"}[lay.kind]
    kit_name = kit_cell(cell)
    hd = kit.hd_cell(kit_name) if kit_name else None
    kit_area = f" ({kit_name}: {float(hd['area']):g} um2; ratio {area / float(hd['area']):.3f})" if hd else ""
    out = [f"# {cell}", "", f"Generated by `make lib` from the stick file, the hdl21 schematic and lib/*.lib; do not edit.", "",
           f"- kind: {kind}; size {lay.width:.2f} x {T.ROW_H:.2f} um ({lay.width / T.SITE_W:.0f} sites of {T.SITE_NAME})",
           f"- area: {area:.4f} um2{kit_area}",
           f"- transistors: {sum(m for *_, m in devs)}" + "".join(f"; {m} x {model.replace('sky130_fd_pr__', '')} W={w} L={l}" for model, w, l, m in devs)]
    if lay.kind == "welltap":
        out.append(f"- ties the n-well to VPWR and the p-substrate to VGND; place at most every {T.TAP_MAX_SPACING:g} um in a row "
                   f"(tapcell -distance {T.TAP_DISTANCE:g}, checkerboard), so every diffusion lies within {T.TAP_DISTANCE:g} um of a tap "
                   f"(LU.2/LU.3 allow {T.LU_MAX_DIST:g} um)")
    libs = {c: liberty.read(liberty.lib_path(c)) for c in STATED}
    arcs = {c: liberty.arcs(libs[c], cell) for c in STATED}
    if liberty.flip_flop(cell):
        out += flip_flop_section(cell, libs, kit_name)
    elif any(arcs.values()):
        heads = [f"{liberty.CORNERS[c].vdd:g} V {liberty.CORNERS[c].model} {liberty.CORNERS[c].temp:g} C" for c in STATED]
        out += ["", f"| figure | {' | '.join(heads)} |" + (f" {kit_name}, {heads[0]} |" if hd else ""),
                "|---|---|---|" + ("---|" if hd else "")]
        hd_arcs = _hd_tables(hd) if hd else {}
        for pin, rel, sense, _ in arcs["tt_025C_1v80"]:
            tabs = {c: next(a[3] for a in arcs[c] if a[0] == pin and a[1] == rel) for c in STATED}
            for kind_, label, unit, scale in (("cell_rise", f"tp {rel}->{pin} rise", "ps|ns", None),
                                              ("cell_fall", f"tp {rel}->{pin} fall", "ps|ns", None),
                                              ("rise_power", f"internal energy, {pin} rising", "fJ", 1000.0),
                                              ("fall_power", f"internal energy, {pin} falling", "fJ", 1000.0)):
                v18 = _table_at(tabs["tt_025C_1v80"], kind_, *STATED["tt_025C_1v80"])
                v05 = _table_at(tabs["tt_025C_0v50"], kind_, *STATED["tt_025C_0v50"])
                if scale is None:
                    row = f"| {label} | {v18 * 1000:.1f} ps | {v05:.2f} ns |"
                    h = f" {_table_at(hd_arcs, kind_, *STATED['tt_025C_1v80']) * 1000:.1f} ps |" if hd else ""
                else:
                    row = f"| {label} | {v18 * scale:.3f} fJ | {v05 * scale:.4f} fJ |"
                    h = f" {_table_at(hd_arcs, kind_, *STATED['tt_025C_1v80']) * scale:.3f} fJ |" if hd else ""
                out.append(row + h)
        caps = {c: {p: liberty.pin_cap(libs[c], cell, p) for p in {a[1] for a in arcs[c]}} for c in STATED}
        for p in sorted(caps["tt_025C_1v80"]):
            h = ""
            if hd:
                hp = next(q for q in hd.get_groups("pin") if liberty._name(q) == p)
                h = f" {float(hp['capacitance']) * 1000:.2f} fF |"
            out.append(f"| input capacitance {p} | {caps['tt_025C_1v80'][p] * 1000:.2f} fF | {caps['tt_025C_0v50'][p] * 1000:.2f} fF |" + h)
        leak = {c: float(liberty.cell_group(libs[c], cell)["cell_leakage_power"]) for c in STATED}
        h = f" {float(hd['cell_leakage_power']):.4f} nW |" if hd else ""
        out.append(f"| leakage (mean over input states) | {leak['tt_025C_1v80']:.4f} nW | {leak['tt_025C_0v50']:.5f} nW |" + h)
        states = {c: _leakage_states(libs[c], cell) for c in STATED}
        for st in states["tt_025C_1v80"]:
            out.append(f"| leakage, {st} | {states['tt_025C_1v80'][st]:.4f} nW | {states['tt_025C_0v50'][st]:.5f} nW |"
                       + (" |" if hd else ""))
        s18, s05 = STATED["tt_025C_1v80"], STATED["tt_025C_0v50"]
        out += ["", f"Delays and energies at an input slew of {s18[0] * 1000:g} ps (1.8 V) / {s05[0]:g} ns (0.5 V), 20-80 %, "
                    f"and a load of {s18[1] * 1000:g} fF, read from lib/probefabric__tt_025C_*.lib at grid points. "
                    f"Internal energy: {liberty.POWER_CONVENTION}."]
        if hd:
            out.append(_power_convention_note(tabs["tt_025C_1v80"], hd_arcs))
        out.append(_leakage_note(cell, states["tt_025C_1v80"], kit_name))
        fig = vddmin.stated(cell)
        out += ["", f"Lowest working supply: **{fig['tt']:.2f} V at tt**, **{fig['ss']:.2f} V at ss** (25 C). Bench: {fig['bench']}."]
        out += [f"An independent re-measurement (tests/bench_inv.py, its own decks), on the same definition "
                "(an extracted inv_1 driving the input from an ideal ramp), must find it within one "
                f"{vddmin.V_STEP * 1000:.0f} mV step either way."]
        out += ring_section(cell)
    else:
        from .sim import LEAK_BOUND_A
        out += ["", f"No logic: sign-off is a stated DC test on the extracted netlist (VPWR to VGND current at 1.8 V and 0.5 V "
                    f"below {LEAK_BOUND_A * 1e9:g} nA, wells tied to the right rails) instead of the Verilog comparison."]
    return "\n".join(out) + "\n"


PAPER = "An efficient Sense amplifier based Flip-Flop design"


def paper_row(cell: str) -> str:
    """The cell's row of the paper's Table 2 (cell.toml [paper] table2), as the datasheet quotes it."""
    row = _cell_toml(cell).get("paper", {}).get("table2")
    return f"; \"{PAPER}\", Table 2 (a different process: context only): {row}" if row else ""


def flip_flop_section(cell: str, libs: dict, kit_name: str | None) -> list[str]:
    """A flip-flop's datasheet body: devices beside the paper, the Liberty figures at the
    stated point, the lowest supply, the glitch test (probefabric.glitch) and the buyer's
    flip-flop table (probefabric.fftable)."""
    from . import cells, fftable, glitch, liberty, schematic, vddmin
    ff = liberty.flip_flop(cell)
    devs = schematic.devices(cell)
    mod = cells.schematic_module(cell)
    import hdl21 as h
    subs = [v for v in vars(mod).values() if isinstance(v, h.Module) and v.name != cell]
    out = ["", "## Devices", ""]
    total = sum(w * m for _, w, _, m in devs)
    out.append(f"- {len(devs)} transistors ({sum(m for *_, m in devs)} counting m), total width {total:.2f} um"
               + paper_row(cell))
    for sub in subs:
        sd = schematic.module_devices(sub)
        out.append(f"- module {sub.name}: {sum(m for *_, m in sd)} transistors, "
                   f"total width {sum(w * m for _, w, _, m in sd):.2f} um")
    # the schematic's own account of its devices (how they map to the paper, and why each is its size)
    doc = (mod.__doc__ or "").strip()
    if doc:
        out += ["", "## Schematic", "", f"From cells/{cell}/schematic.py:", ""]
        out += [("> " + line).rstrip() for line in doc.splitlines()]
    heads = [f"{liberty.CORNERS[c].vdd:g} V {liberty.CORNERS[c].model} {liberty.CORNERS[c].temp:g} C" for c in STATED]
    out += ["", "## Liberty figures", "",
            f"| figure | {' | '.join(heads)} |", "|---|---|---|"]
    rows: dict[str, list[str]] = {}
    for c in STATED:
        slew, load = STATED[c]
        unit, k = ("ps", 1000.0) if liberty.CORNERS[c].vdd > 1 else ("ns", 1.0)
        for pin, rel, ttype, sense, tables in liberty.timings(libs[c], cell):
            if ttype == "rising_edge":
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    rows.setdefault(f"{kind.replace('_', ' ')} {rel}->{pin}", []).append(
                        f"{liberty.interp(tables[kind], slew, load) * k:.1f} {unit}")
            elif ttype in ("setup_rising", "hold_rising"):
                for kind, edge in (("rise_constraint", "D rising"), ("fall_constraint", "D falling")):
                    rows.setdefault(f"{ttype.split('_')[0]} {pin} ({edge})", []).append(
                        f"{liberty.interp(tables[kind], slew, slew) * k:.1f} {unit}")
        clk = liberty.pin_group(libs[c], cell, ff.clock)
        rows.setdefault(f"{ff.clock} capacitance", []).append(f"{float(clk['capacitance']) * 1000:.2f} fF")
        for kk in ("min_pulse_width_high", "min_pulse_width_low"):
            if kk in clk:
                rows.setdefault(f"{ff.clock} {kk.replace('_', ' ')}", []).append(f"{float(clk[kk]) * k:.1f} {unit}")
        leak = float(liberty.cell_group(libs[c], cell)["cell_leakage_power"])
        rows.setdefault("leakage (mean over states)", []).append(f"{leak:.4f} nW")
    for name, vals in rows.items():
        out.append(f"| {name} | {' | '.join(vals)} |")
    s18, s05 = STATED["tt_025C_1v80"], STATED["tt_025C_0v50"]
    out += ["", f"At a {ff.clock} (and data) slew of {s18[0] * 1000:g} ps (1.8 V) / {s05[0]:g} ns (0.5 V), 20-80 %, "
                f"and {s18[1] * 1000:g} fF on each output, interpolated in lib/probefabric__tt_025C_*.lib. "
                f"Internal energy: {liberty.POWER_CONVENTION}."]
    fig = vddmin.stated(cell)
    out += ["", "## Lowest working supply", "",
            f"**{fig['tt']:.2f} V at tt**, **{fig['ss']:.2f} V at ss** (25 C). Bench: {fig['bench']}."]
    heavy = fig.get("heavy_load")
    if heavy:
        out += [f"With {heavy['load_ff']:g} fF on {heavy['pin']}: {heavy['tt']:.2f} V at tt, {heavy['ss']:.2f} V at ss "
                f"({heavy['bench']})."]
    out += glitch.datasheet_section(cell)
    if fftable.applies(cell):
        out += ["", "## The buyer's flip-flop table", "",
                "Every flip-flop of the library beside dfxtp_1, from one run (also in docs/flip-flops.md).", "",
                fftable.table_md()]
    return out


def _leakage_states(lib, cell: str) -> dict[str, float]:
    """{when: nW} of a cell's leakage_power groups."""
    from . import liberty
    return {str(g["when"]).strip('"'): float(g["value"]) for g in liberty.cell_group(lib, cell).get_groups("leakage_power")}


def _power_convention_note(ours: dict, kit: dict) -> str:
    """The kit's internal-power convention, read off its own tables: the slope of each
    table over load at the stated slew, against +-VDD^2/2 (1/2 C V^2 taken on each edge)."""
    from . import liberty
    corner = "tt_025C_1v80"
    slew, vdd = STATED[corner][0], liberty.CORNERS[corner].vdd

    def slope(table):
        loads = table[1]
        return (liberty.interp(table, slew, loads[-1]) - liberty.interp(table, slew, loads[0])) / (loads[-1] - loads[0])
    k_r, k_f = slope(kit["rise_power"]), slope(kit["fall_power"])
    o_r, o_f = slope(ours["rise_power"]), slope(ours["fall_power"])
    return (f"Both libraries take 1/2 C V^2 off each edge: over load, the kit's rise_power moves by {k_r:+.2f} pJ/pF "
            f"and its fall_power by {k_f:+.2f} pJ/pF, ours by {o_r:+.2f} and {o_f:+.2f}, against VDD^2/2 = {vdd * vdd / 2:.2f}. "
            f"The kit's slews are {_hd_header('slew_lower_threshold_pct_rise'):g}-{_hd_header('slew_upper_threshold_pct_rise'):g} % "
            f"with slew_derate_from_library {_hd_header('slew_derate_from_library'):g}, as ours.")


def _hd_header(attr: str, corner: str = "tt_025C_1v80") -> float:
    """A library-level number of the kit's Liberty (before its first cell)."""
    import re
    text = kit.hd_lib(corner).read_text()
    m = re.search(rf"^\s*{attr}\s*:\s*([-\d.eE+]+)\s*;", text[:text.index("cell (")], re.M)
    if not m:
        raise ValueError(f"{kit.hd_lib(corner)}: no library attribute {attr}")
    return float(m.group(1))


def _leakage_note(cell: str, states: dict[str, float], kit_name: str | None) -> str:
    """Which state carries the leakage, which devices are off in each state (from the
    schematic: an nfet whose gate input is 0, a pfet whose gate input is 1), and the
    device models of ours and of the kit's cell."""
    from . import schematic

    def off_in(state: str) -> list[str]:
        level = {t.lstrip("!"): not t.startswith("!") for t in state.split("&")}
        return sorted({m.replace("sky130_fd_pr__", "") for m, g in schematic.gates(cell) if g in level
                       and level[g] == ("pfet" in m)})
    top, low = max(states, key=states.get), min(states, key=states.get)
    ours = sorted({m.replace("sky130_fd_pr__", "") for m, *_ in schematic.devices(cell)})
    note = (f"Leakage at 1.8 V: {states[top] / sum(states.values()) * 100:.0f} % of it is the state {top}, where "
            f"{', '.join(off_in(top))} is off ({states[top]:.4f} nW); in the state {low}, {', '.join(off_in(low))} "
            f"is off ({states[low]:.4f} nW). Our devices: {', '.join(ours)}")
    return note + (f"; {kit_name}'s: {', '.join(_hd_models(kit_name))}." if kit_name else ".")


def datasheet_path(cell: str) -> Path:
    from . import cells
    return cells.folder(cell) / "datasheet.md"


def write_datasheets() -> list[Path]:
    from . import cells
    out = []
    for c in cells.names():
        p = datasheet_path(c)
        p.write_text(datasheet_md(c))
        out.append(p)
    return out


# --- the README's figure table --------------------------------------------------------------
README_BEGIN = "<!-- figures: generated by `make lib` from lib/, the datasheets' sources and figures.json; do not edit -->"
README_END = "<!-- figures: end -->"


def readme_figures() -> str:
    """The README's table: inv_1 beside sky130_fd_sc_hd__inv_1, every number read from
    the Liberty files (checked by the independent bench) or figures.json (re-measured in CI)."""
    from . import cells, liberty, sim, vddmin
    lay = cells.layout("inv_1")
    hd = kit.hd_cell(kit_cell("inv_1"))
    hd_t = _hd_tables(hd)
    libs = {c: liberty.read(liberty.lib_path(c)) for c in STATED}
    (_, _, _, t18), = liberty.arcs(libs["tt_025C_1v80"], "inv_1")
    (_, _, _, t05), = liberty.arcs(libs["tt_025C_0v50"], "inv_1")
    s18, s05 = STATED["tt_025C_1v80"], STATED["tt_025C_0v50"]
    at = lambda t, k, pt: liberty.interp(t[k], *pt)
    vm = vddmin.stated("inv_1")
    rows = [
        ("area", f"{lay.width * T.ROW_H:.4f} um2 ({lay.width:.2f} x {T.ROW_H:.2f})", f"{float(hd['area']):g} um2"),
        (f"tp A->Y rise / fall, 1.8 V tt, {s18[0] * 1000:g} ps slew, {s18[1] * 1000:g} fF",
         f"{at(t18, 'cell_rise', s18) * 1000:.1f} / {at(t18, 'cell_fall', s18) * 1000:.1f} ps",
         f"{at(hd_t, 'cell_rise', s18) * 1000:.1f} / {at(hd_t, 'cell_fall', s18) * 1000:.1f} ps"),
        (f"tp A->Y rise / fall, 0.5 V tt, {s05[0]:g} ns slew, {s05[1] * 1000:g} fF",
         f"{at(t05, 'cell_rise', s05):.1f} / {at(t05, 'cell_fall', s05):.1f} ns", "-"),
        ("input capacitance A, 1.8 V tt", f"{liberty.pin_cap(libs['tt_025C_1v80'], 'inv_1', 'A') * 1000:.2f} fF",
         f"{float(next(q for q in hd.get_groups('pin') if liberty._name(q) == 'A')['capacitance']) * 1000:.2f} fF"),
        ("leakage, mean over input states, 1.8 V tt",
         f"{float(liberty.cell_group(libs['tt_025C_1v80'], 'inv_1')['cell_leakage_power']):.4f} nW",
         f"{float(hd['cell_leakage_power']):.4f} nW"),
        (f"lowest working VDD, {1e3 / sim.PERIOD_NS:g} MHz vectors, FO{sim.FANOUT} load, 25 C", f"{vm['tt']:.2f} V at tt, {vm['ss']:.2f} V at ss", "-"),
    ]
    rows += _ring_rows()
    out = [README_BEGIN, "", "| figure | inv_1 | sky130_fd_sc_hd__inv_1 |", "|---|---|---|"]
    out += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    return "\n".join(out + ["", README_END])


def _freq(hz: float) -> str:
    for unit, f in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if hz >= f:
            return f"{hz / f:.4g} {unit}"
    return f"{hz:.4g} Hz"


def _ring_rows(cell: str = "inv_1") -> list[tuple[str, str, str]]:
    """The ring's figures (probefabric.ring, re-measured in CI): (figure, ours, the kit's)."""
    from . import ring
    r = ring.stated(cell)
    rows = []
    for corner in ("tt", "ss"):
        for v in ("1.80", "0.50"):
            o, k = r["ours"][corner][v], r["kit"][corner][v]
            rows.append((f"{r['stages']}-stage ring, {corner}, {float(v):.1f} V: frequency; energy per cycle per stage",
                         f"{_freq(o['freq_hz'])}; {o['energy_fj']:.4g} fJ", f"{_freq(k['freq_hz'])}; {k['energy_fj']:.4g} fJ"))
    rows.append((f"{r['stages']}-stage ring, lowest VDD swinging within {100 * ring.LOW:.0f} % of both rails",
                  f"{r['ours']['tt']['lowest_swing_v']:.2f} V at tt, {r['ours']['ss']['lowest_swing_v']:.2f} V at ss",
                  f"{r['kit']['tt']['lowest_swing_v']:.2f} V at tt, {r['kit']['ss']['lowest_swing_v']:.2f} V at ss"))
    return rows


def ring_section(cell: str) -> list[str]:
    """The datasheet's ring table, beside the kit's same cell extracted the same way."""
    from . import ring
    if not ring.applies(cell):
        return []
    r = ring.stated(cell)
    out = ["", f"## {r['stages']}-stage ring oscillator", "",
           f"| figure | {cell} | {r['kit']['cell']} (extracted the same way) |", "|---|---|---|"]
    out += [f"| {a} | {b} | {c} |" for a, b, c in _ring_rows(cell)]
    out += ["", f"Bench: {r['bench']}. `make lib` measures both rings; CI re-runs ours at both corners (tests/test_ring.py), and a ring bench of "
                "its own (tests/bench_inv.py: another kick, another node, its own measures) re-measures every figure of ours."]
    return out


def readme_with_figures(text: str) -> str:
    """The README text with its figure table replaced by the generated one."""
    if README_BEGIN not in text or README_END not in text:
        raise ValueError("README.md has no generated figure table markers")
    a, rest = text.split(README_BEGIN, 1)
    _, b = rest.split(README_END, 1)
    return a + readme_figures() + b


def write_readme_figures() -> Path:
    p = ROOT / "README.md"
    p.write_text(readme_with_figures(p.read_text()))
    return p
