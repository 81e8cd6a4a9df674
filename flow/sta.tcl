# Routed timing at one corner

# Check the settings
foreach name {STA_LIBERTY STA_RESULTS STA_SDC} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "sta: $name is not set"
    exit 1
  }
}

# Load the routed block with one Liberty corner
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

# Refuse missing clocks, delays and unconstrained endpoints
if { ![check_setup -verbose] } {
  puts stderr "sta: check_setup found unconstrained timing"
  exit 1
}

# Report the worst paths of each group
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded

# Print the worst slack of each kind
# An empty path group leaves the slack at its huge initial value, which counts as unread.
foreach {check min_max} {setup -max hold -min} {
  set slack [sta::worst_slack $min_max]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts stderr "sta: no $check path"
    exit 1
  }
  puts [format "%s_slack_ns = %.3f" $check $slack]
}
