# ----------------------------------------------------------------------
# map.tcl: Yosys mapping of the Johnson counter
# ----------------------------------------------------------------------
# Run as yosys -c map.tcl with OLCT_LOGIC_LIB, OLCT_FLOP_LIB, OLCT_NETLIST
# and OLCT_TRACE in the environment. Any failed step ends Yosys with an
# ERROR line and a non-zero exit code.

foreach name {OLCT_LOGIC_LIB OLCT_FLOP_LIB OLCT_NETLIST OLCT_TRACE} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    error "map.tcl: \$$name is not set"
  }
}
set here    [file dirname [file normalize [info script]]]
set design  [file join $here johnson.v]
set models  [file join $here cells.v]
set wrapper [file join $here free_run.v]

# Generic synthesis
yosys read_verilog $design
yosys synth -top johnson_counter

# Cell mapping
yosys dfflibmap -liberty $::env(OLCT_FLOP_LIB)
yosys abc -liberty $::env(OLCT_LOGIC_LIB)
yosys opt_clean -purge
yosys stat
yosys design -save mapped

# Scalar netlist
# The project's Verilog reader takes scalar nets only, so the ports are
# split before writing.
yosys splitnets -ports
yosys write_verilog -noattr -noexpr $::env(OLCT_NETLIST)

# Equivalence with the RTL
# The gate side uses cells.v rather than the Liberty functions, so a cell
# whose written function is wrong fails here even though it maps cleanly.
yosys design -reset
yosys read_verilog $design
yosys proc
yosys opt_clean
yosys rename johnson_counter gold
yosys design -stash gold

yosys design -load mapped
yosys read_verilog $models
yosys hierarchy -top johnson_counter
yosys proc
yosys flatten
yosys rename johnson_counter gate
yosys design -copy-from gold -as gold gold

yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple -seq 5
yosys equiv_induct
yosys equiv_status -assert

# Free-running trace
# Reset is held for the first of 34 cycles, which leaves 33 counts, enough
# for two full periods of 16.
yosys design -load mapped
yosys read_verilog $models
yosys read_verilog $wrapper
yosys hierarchy -top free_run
yosys proc
yosys flatten
yosys sim -clock clk -reset reset -rstlen 1 -n 34 -vcd $::env(OLCT_TRACE) free_run
