# ==========================================================================================
# slack.tcl  routed slack of pll_ctrl at one Liberty corner
# ==========================================================================================

# ------------------------------------------------------------------------------------------
# Design at one corner
# ------------------------------------------------------------------------------------------
set check $::env(SLACK_CHECK)
if {$check ni {setup hold}} {
  error "SLACK_CHECK must be setup or hold, not $check"
}
set path_delay [dict get {setup max hold min} $check]

foreach library $::env(SLACK_LIBS) {
  read_liberty $library
}
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# The SDC sets the same derates. They are set again so that the figure never depends on it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------------------
# Worst slack of each capture clock and check
# ------------------------------------------------------------------------------------------
set worst [dict create]
foreach path_end [find_timing_paths -path_delay $path_delay -group_path_count 1 -endpoint_path_count 1] {
  set clock [$path_end target_clk]
  set clock_name [expr {$clock eq "NULL" ? "none" : [get_name $clock]}]
  set key "$clock_name:[string map {" " _} [$path_end check_role]]"
  set slack [get_property $path_end slack]
  if {![dict exists $worst $key] || $slack < [dict get $worst $key]} {
    dict set worst $key $slack
  }
}

# Parasitics of every loaded net
# Drivers with nothing on their net (the tree's dummy loads, unused adder outputs, WDATA bits
# above the widest field) have no parasitics to read and are not counted. A port's own net
# lists only its loads, an instance pin's net its driver as well.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation]} {
  error "no parasitic annotation summary"
}
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {[llength $pin] == 1} {
    set net [$pin net]
    set loads [expr {$net eq "NULL" ? 0 : [llength [get_pins -of_objects $net]] - 1}]
  } elseif {[llength [get_ports -quiet $name]] == 1} {
    set net [get_nets -quiet $name]
    if {[llength $net] != 1} {
      error "unannotated port $name has no net of its own name"
    }
    set loads [llength [get_pins -quiet -of_objects $net]]
  } else {
    error "unannotated driver $name is neither a pin nor a port"
  }
  if {$loads > 0} {
    incr unannotated
  }
}

# ------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------
set report [open $::env(SLACK_REPORT) w]
puts $report "check $check"
puts $report "libraries [llength $::env(SLACK_LIBS)]"
puts $report "unannotated $unannotated"
dict for {key slack} $worst {
  puts $report [format "group %s %.3f" $key $slack]
}
puts $report "end"
close $report

report_checks -path_delay $path_delay -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 1
puts $annotation
