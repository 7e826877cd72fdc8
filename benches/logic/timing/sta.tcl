# Worst setup and hold slack of the synthesised logic at the slow (100 C and -40 C) and fast corners

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
if {[info exists ::env(LOGIC_TIMING_DIR)]} {
  set build [file normalize $::env(LOGIC_TIMING_DIR)]
} else {
  set build [file join $root build logic-timing]
}
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Corners
# At 1.60 V the ss cells are slower cold than hot, so the slow library is read at both ends
define_corners slow cold fast
read_liberty -corner slow $cells/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner cold $cells/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $cells/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Design and constraints
read_verilog [file join $build sahclk_logic.v]
link_design sahclk_logic
read_sdc [file join $root rtl sahclk_logic.sdc]

# Constraint check
if {![check_setup -verbose]} {
  puts stderr "the constraints leave part of the design unchecked"
  exit 1
}

# Slack figures
proc slack {corner min_max} {
  set value [worst_slack -$min_max -corner $corner]
  # With no constrained path OpenSTA returns a huge number rather than an error
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts stderr "no constrained path for -$min_max at the $corner corner"
    exit 1
  }
  return [format %.3f $value]
}

foreach corner {slow cold fast} {
  puts "setup_slack_${corner}_ns = [slack $corner max]"
  puts "hold_slack_${corner}_ns = [slack $corner min]"
}

# Worst setup path at the slow corner, cold
# report_checks prints the worst path of every group; the slack bound keeps only the overall worst.
set worst [expr {[slack cold max] + 0.001}]
report_checks -path_delay max -corner cold -slack_max $worst -fields {fanout cap slew} -digits 3

# Worst crossings at the slow corner, cold
report_checks -path_delay max -corner cold -from [get_clocks fb_clk] -to [get_clocks ref_clk] -digits 3
report_checks -path_delay max -corner cold -from [get_clocks ref_clk] -to [get_clocks fb_clk] -digits 3
