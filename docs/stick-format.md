# The probefabric stick format (version 1)

A stick file (`cells/<cell>/<cell>.stick`) says *where* things go on the
template's grid. Every figure (widths, enclosures, row heights, implant
and well edges, rails) comes from `probefabric/template.py`. The reader is
`probefabric/stick.py`, and `probefabric/geometry.py` turns the result into
GDS and Magic `.mag` files.

## Grid

- **Columns** `c` are 0.23 µm apart (half a 0.46 µm site): x = 0.23·c. A cell
  of `n` sites has columns 0 … 2n. Poly goes on odd columns and contacts on
  even ones, but the format doesn't enforce this.
- **Levels** `k` are 0.17 µm apart (half a 0.34 µm track): y = 0.17·k, from
  0 to 14. Level 0 is the VGND rail and level 14 the VPWR rail (row
  height 2.38 µm). The li1 tracks sit on odd levels.
- Every coordinate is a whole number. `2.5` is an *off-grid point*.

## Syntax

- `#` starts a comment that runs to the end of the line. Blank lines are
  ignored, and tokens are separated by whitespace.
- Line 1 is `probefabric-stick 1`. Any other version is refused.
- Line 2 is `cell <name> sites <n> kind <core|welltap|spacer>`.
- After those come blocks, each of them a keyword on its own line and a
  closing `end`. A block may appear more than once. The blocks are:

| block | item | meaning |
|---|---|---|
| `diffusion` | `n <c0> <c1> w <W>` / `p <c0> <c1> w <W>` | n (nfet_01v8_lvt) or p (pfet_01v8) diffusion from column c0 to c1. The n row grows up from 0.30 µm and the p row grows down from 2.08 µm. W is in µm, on the 0.005 µm grid, between 0.42 and 0.42 (n) or 0.74 (p). |
| | `ptap <c0> <c1>` / `ntap <c0> <c1>` | A tap row, allowed only in `welltap` cells. Its height is set by the template (its implant island). |
| `poly` | `col <c> <k0> <k1>` | A vertical poly line (the gate) on column c, from level k0 to k1. |
| | `strap <k> <c0> <c1>` | A horizontal poly dogleg at level k. |
| `contacts` | `licon <c> <k> [h\|v]` | A contact on diffusion, a tap or poly. What lies under it picks the contact kind and its pad. It must not sit on a gate. `h`/`v` puts the li1 pad's 0.08 µm overhang (li.5) left-right or up-down; without it the straps through the contact decide. |
| | `mcon <c> <k> [h\|v]` | li1 to met1; `h`/`v` orients the met1 pad's 0.06 µm overhang (m1.5). |
| | `via1 <c> <k> [h\|v]` | met1 to met2; `h`/`v` orients both pads' 0.085 µm overhang (via.5a, m2.5). |
| `li` | `<net> <c0> <k0> <c1> <k1>` | A horizontal or vertical li1 strap of a net. VGND and VPWR straps reach their rail (level 0 or 14). |
| `met1` | `<net> <c0> <k0> <c1> <k1>` | A horizontal or vertical met1 strap (0.14 µm, m1.1) of an internal net. A net's met1 must land on an mcon or a via1, keep off the cell edge (columns 1 … 2n−1) and the rails (levels 1 … 13); the supplies stay in li1. |
| `met2` | `<net> <c0> <k0> <c1> <k1>` | The same in met2 (0.14 µm, m2.1), landing on a via1. In the LEF view all met2, and all met1 but the rails, is OBS. |
| `pins` | `<name> <input\|output\|inout>` | A signal pin. It needs an li1 strap of its own net. VPWR, VGND, VPB and VNB come from the template and are not declared. |

Gate contacts one poly pitch apart at the same level (a *run*) cannot keep poly.2
(0.21 µm) and li.3 (0.17 µm) with centred pads, so the generator spreads a run apart by
`PCON_NUDGE` (0.04 µm) per pitch about its middle, gives its poly pads the licon.8a
overhang up and down, and draws one npc rectangle over the run (npc.2). A run of more
than three is refused: its outer contacts would move past `PCON_NUDGE_MAX`.

The template adds everything else: the met1/li1 rails with one mcon per
site, the n-well and the nsdm/psdm/lvtn bands at their fixed heights,
areaid.standardc and prBoundary, the contact pads (licon, npc), and the
labels (pin labels go on each pin net's first strap).

## Errors

`stick.StickError` carries `path`, `line` and `cause`. Its text is
`<file>:<line>: <cause>`, and line 0 means the whole file. It is raised
before anything is written. `tests/cases/stick_*.stick` has one malformed
file per cause. Examples:

- `unknown layer 'x' in diffusion`
- `off-grid point: …`
- `poly column 7 outside the cell (1..5)`
- `unclosed block 'diffusion': …` (reported at the block's line)
- `duplicate pin 'A' (first declared at line 28)`
- `wrong version '2'`
- `licon at (3,3) sits on a gate`
- `pin 'B' has no li1 strap`
- `met1 of 'Y' lands on no mcon or via1: it connects to nothing`
- `met1 strap of 'VPWR': the met1 rails are the template's; a supply reaches them in li1`
- `unknown licon pad 'x' (h: the longer overhang left and right, v: up and down)`
- `gate contact at (1,7) is one of 4 in a row, one poly pitch apart: at most 3 fit`

A pin is its net's li1: the straps and the pads they touch (the LEF PORT); it must
cover a point of the 0.34 µm pin grid.

## Worked example: `cells/inv_1/inv_1.stick`

```
probefabric-stick 1
cell inv_1 sites 3 kind core     # 3 sites = 1.38 um; columns 0..6, levels 0..14
diffusion
  n 2 4 w 0.42          # nfet: source col 2, drain col 4 -> x 0.46..0.92 (+ end extension)
  p 2 4 w 0.74          # pfet
end
poly
  col 3 1 13            # the gate at x 0.69, y 0.17..2.21, crossing both rows
  strap 6 2 3           # dogleg at y 1.02 out to the gate contact on column 2
end
contacts
  licon 2 3             # n source      (x 0.46, y 0.51)
  licon 4 3             # n drain
  licon 2 9             # p source, two contacts
  licon 2 11
  licon 4 9             # p drain
  licon 4 11
  licon 2 6             # gate contact on the poly strap (gets npc)
end
li
  VGND 2 0 2 3          # source down to the VGND rail
  VPWR 2 9 2 14         # source up to the VPWR rail
  Y 4 3 4 11            # drains joined: the output
  A 1 6 2 6             # gate contact out to column 1: the input
end
pins
  A input
  Y output
end
```

The LEF view (`cells/inv_1/inv_1.lef`, written by `probefabric.lef`) takes
pins A and Y from the li1 of nets A and Y: each net's straps plus the
contact pads that touch them. It puts the rails, the VGND/VPWR straps and
their pads under OBS.
