# probefabric power grid: nets VPWR / VGND (the cells' rail pin names).
# met1 follow-pins: PF_RAIL_W wide on every row edge (rows PF_ROW_H = 2.38 um),
# strapped by met4 (vertical) and met5 (horizontal, the block's supply pins).
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width $::env(PF_RAIL_W) \
  -pitch [expr {2 * $::env(PF_ROW_H)}] -offset {0} -followpins
# straps a third of the kit's pitch apart, so that blocks of ~20 um get a pair
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {9.200} -offset {2.300}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {9.520} -offset {2.380}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
