# ----------------------------------------------------------------------------
# pdn.tcl    sequencer supply grid on met1 and met4
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Supply nets
# ----------------------------------------------------------------------------

add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# The macro reaches this block on met4 and draws nothing above it, so the
# stripes stop at met4 and are the supply pins. They run to the die's edge,
# where the macro's own met4 straps join them.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe  -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} \
                -followpins
add_pdn_stripe  -grid {grid} -layer {met4} -width {1.60} -pitch {24.00} -offset {6.00} \
                -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
