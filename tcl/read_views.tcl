# ----------------------------------------------------------------------
# read_views.tcl: OpenSTA read of a netlist with its SPEF
# ----------------------------------------------------------------------
# sta takes no script arguments, so everything arrives through the
# environment. Each failure ends sta with exit code 1.

foreach name {OLCT_LIBERTY OLCT_NETLIST OLCT_TOP OLCT_SPEF OLCT_NETS} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    puts "Error: read_views.tcl: \$$name is not set"
    exit 1
  }
}

proc run_step {what script} {
  if {[catch {uplevel 1 $script} message]} {
    puts "Error: read_views.tcl: $what: $message"
    exit 1
  }
}

# Views
foreach library $::env(OLCT_LIBERTY) {
  run_step "read_liberty $library" { read_liberty $library }
}
run_step "read_verilog" { read_verilog $::env(OLCT_NETLIST) }
run_step "link_design" { link_design $::env(OLCT_TOP) }
run_step "read_spef" { read_spef $::env(OLCT_SPEF) }

# Units, then nets
report_units
foreach net $::env(OLCT_NETS) {
  run_step "report_net $net" { report_net -digits 6 $net }
}
