# Control logic: slack and antennas of the routed design

# design at both corners with the extracted parasitics, recovery and removal timed
set sta_recovery_removal_checks_enabled 1
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CTL_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# report the paths, then the worst slack of each check and corner
check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 3
set worst 1e30
foreach corner {slow fast} {
  foreach {min_max check} {-max setup -min hold} {
    set slack [sta::worst_slack $min_max -corner $corner]
    if {!([string is double -strict $slack] && abs($slack) < 1000.0)} {
      puts "ctl_flow: no timed $check path at $corner (slack $slack)"
      exit 1
    }
    puts [format "ctl_flow: %s slack at %s %.3f ns" $check $corner $slack]
    set worst [expr {min($worst, $slack)}]
  }
}

# count antenna violations on the routed wires
set antennas [check_antennas]
if {![string is integer -strict $antennas]} {
  puts "ctl_flow: check_antennas returned '$antennas'"
  exit 1
}

puts [format "ctl_flow_slack_ns %.4f" $worst]
puts "ctl_flow_antennas $antennas"
