# Run through the flow's make target "run", which exports the design's variables. Both corners
# read the flow's one nominal extraction.

# DESIGN
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# COVERAGE
set check_file $::env(REPORTS_DIR)/check_setup.txt
check_setup -unconstrained_endpoints -no_input_delay -no_clock -loops -generated_clocks > $check_file
set channel [open $check_file]
set unchecked [string trim [read $channel]]
close $channel
if { $unchecked ne "" } {
  puts $unchecked
  puts "timing does not cover the whole design"
  exit 1
}

# SLACK
foreach corner $::env(CORNERS) {
  puts "setup_${corner}_ns = [format %.4f [worst_slack -max -corner $corner]]"
  puts "hold_${corner}_ns = [format %.4f [worst_slack -min -corner $corner]]"
}
