# The probefabric library has one logic cell (inv_1) and no buffer, so OpenROAD's
# resizer can neither buffer nor resize (repair_design / repair_timing stop at
# once with RSZ-0022 "no buffers found").  Blocks on this platform are structural
# netlists whose cells are kept as written: this hook, sourced by ORFS before the
# floorplan and resize steps (PRE_FLOORPLAN_TCL, PRE_RESIZE_TCL), replaces the
# flow's two resizer helpers by a note.  Timing is still reported (final report,
# and OpenSTA in probefabric/flow.py), never repaired.
proc repair_design_helper { } {
  puts "probefabric: no buffer cell in the library, repair_design skipped"
}
proc repair_timing_helper { args } {
  puts "probefabric: no buffer cell in the library, repair_timing $args skipped"
}

# CTS wants a clock buffer even when there is nothing to build.  A block whose
# clocks are all virtual (no source pin: purely combinational) has no clock net,
# so clock_tree_synthesis is skipped for it; any real clock still goes to the
# real command (which then fails for want of a buffer: correct, not hidden).
if { [info commands clock_tree_synthesis] ne "" && [info commands pf_orig_clock_tree_synthesis] eq "" } {
  rename clock_tree_synthesis pf_orig_clock_tree_synthesis
  proc clock_tree_synthesis { args } {
    foreach clk [sta::all_clocks] {
      if { [llength [get_property $clk sources]] > 0 } {
        return [pf_orig_clock_tree_synthesis {*}$args]
      }
    }
    puts "probefabric: every clock is virtual (no clock net), clock_tree_synthesis skipped"
  }
}
