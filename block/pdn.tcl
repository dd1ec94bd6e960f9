# Power grid of the yokededge block: the platform's grid (a TopMetal1/TopMetal2
# ring, Metal1 follow-pin rails) without its TopMetal1/TopMetal2 stripes over
# the core. The project's double-height cells carry Metal2 across their middle
# VDD rail; a stripe's via stack from Metal1 up to TopMetal1 lands on that rail
# and meets that Metal2 (an M2.b marker, or a short). Here the Metal1 rails are
# joined to the ring at the core edges only. For a block of this size (a 60 um
# core) the rails carry the current; a larger block would need stripes placed
# clear of the cells' Metal2 (written on the list of what is unmet).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
