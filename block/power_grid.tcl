# OpenROAD's power-grid connectivity check on a routed database, for
# yokededge.block. Run as `openroad -no_init -exit power_grid.tcl` with
#   YO_ODB   the database (6_final.odb)
#   YO_NETS  the grid nets to check (VDD VSS)
# Each net's check_power_grid output is framed by "YO-PG begin <net>" and
# "YO-PG end <net> rc <catch code> result <its result>"; yokededge.block
# reads the frames and fails a net on anything but a clean result.
read_db $::env(YO_ODB)
foreach net $::env(YO_NETS) {
  puts "YO-PG begin $net"
  set rc [catch {check_power_grid -net $net} result]
  puts "YO-PG end $net rc $rc result [string map {"\n" " "} $result]"
}
