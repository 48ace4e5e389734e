# The routed block and its timing spec

`pf_block` (`flow/block/pf_block.v`) is a structural netlist of our inv_1 cells that
OpenROAD-flow-scripts places and routes on the probefabric platform (`make block`,
`probefabric/flow.py`).

## One spec: `flow/block/spec.toml`

Every timing figure of the block lives in [`flow/block/spec.toml`](../flow/block/spec.toml),
and only there; this page and the README cite it instead of repeating its numbers.
Per Liberty corner (`tt_025C_1v80`, `tt_025C_0v50`) it gives the clock period, the
input and output delays (absolute, in the Liberty's time unit), the slew into the
driving cell, the max transition and max capacitance and the RC corner; for the
whole block the virtual clock's name, the driving cell and pin, the output load,
the early/late timing derates, the max fanout, and which corner ORFS routes at.
The comments in the spec say where each figure comes from: the limits are the top
of the Liberty tables' indices, and the RC corner `nom` is the kit's nominal
OpenRCX rules (`*.calibre`).

`probefabric/block_spec.py` reads the spec, refuses a value that is missing,
unknown, not positive, or outside the Liberty tables (naming file, line and key),
and is the one SDC writer: it writes one SDC per corner into the run folder
(ORFS takes the one of the ORFS corner through `PF_SDC_FILE`). No SDC is committed.

## Sign-off at each corner

For each Liberty corner of the spec, `make block` (steps `block.sta.<corner>` and
`block.sdc.<corner>`):

1. extracts the routed `6_final.odb` with OpenROAD's `extract_parasitics` and the
   rules file of the corner's RC corner, into a SPEF in the run folder;
2. runs OpenSTA with that corner's Liberty, the routed netlist, the corner's SDC
   and that SPEF, and reports worst setup and hold slack and the max slew, max
   capacitance and max fanout checks; each must be clean (`flow.check_sta`, the
   one judge, also used by the limit cases below);
3. has OpenSTA write back the constraints it holds (`write_sdc`); that file is
   evaluated in a Tcl interpreter whose SDC commands record their arguments, and
   every value, port by port, is compared with the spec, together with the
   Liberty and rules file the step actually used (`block_spec.compare`,
   `block_spec.corner_problems`).

`tests/test_block.py` runs the flow once and then, rerunning only OpenSTA on
its routed result, checks each limit from both sides: a clock 1 % shorter than
the critical path's required period fails setup and 1 % longer passes; a hold
requirement 1 % past the shortest path's arrival fails hold and 1 % short of it
passes; a max transition or max capacitance 1 % below the worst value fails and
1 % above passes; a max fanout one below the worst fanout fails and equal to it
passes. Each number of the spec, changed by 1 %, makes the read-back comparison
fail and name that key.
