# probefabric power grid: nets VPWR / VGND (the cells' rail pin names).
# met1 follow-pins: PF_RAIL_W wide on every row edge (rows PF_ROW_H = 2.38 um),
# run out to a met4/met5 ring in the core margin (met5: the block's supply pins).
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
# A ring of met4 (its vertical sides) and met5 (its horizontal sides, the block's supply
# pins) in the core margin, and the met1 rails run out to it: every met1-to-met4 via
# stack sits in the margin, outside the rows.  Straps across the core would drop via
# stacks on the rails inside the rows, and their met2 pads (0.185 um from the rail's
# centre) would meet the met2 a cell draws beside its rails (saff_nand_1).
add_pdn_ring -grid {grid} -layers {met4 met5} -widths {1.600 1.600} -spacings {1.700 1.700} \
  -core_offsets {0.500 0.500}
add_pdn_stripe -grid {grid} -layer {met1} -width $::env(PF_RAIL_W) \
  -pitch [expr {2 * $::env(PF_ROW_H)}] -offset {0} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
