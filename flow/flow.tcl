#!/usr/bin/env tclsh
# rs_seq from RTL to a routed block through the stock ORFS flow, then each corner's slack alone

set source [file dirname [file normalize [info script]]]
set corners {slow fast}

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} { error "missing $path" }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# the one value printed as "name = number" in a session's log
proc figure {text name where} {
  set values [regexp -all -inline -line "^$name = (.*)\$" $text]
  if {[llength $values] != 2} { error "$where prints $name [expr {[llength $values] / 2}] times" }
  set value [string trim [lindex $values 1]]
  if {![string is double -strict $value]} { error "$where prints $name as '$value'" }
  return $value
}

# A whole number from the metrics that ORFS writes as JSON. A step that checks again after a
# repair writes its key again, so the last value is the final one.
proc metric {text key where} {
  set values [regexp -all -inline "\"$key\"\\s*:\\s*(\[^,\}\\s\]+)" $text]
  if {[llength $values] == 0} { error "$where has no $key" }
  set value [lindex $values end]
  if {![string is entier -strict $value] || $value < 0} { error "$where gives $key as '$value'" }
  return $value
}

proc figures {run} {
  global corners
  set found {}
  foreach corner $corners {
    set log [file join $run timing_$corner.rpt]
    set text [read_text $log]
    if {[figure $text registers $log] < 1} { error "$log times no register" }
    if {[figure $text unclocked_registers $log] != 0} { error "$log has registers without a clock" }
    foreach check {setup hold} {
      # OpenSTA gives a huge slack where no path is constrained
      set slack [figure $text ${check}_slack_ns $log]
      if {abs($slack) > 1e3} { error "$log times no $check path" }
      lappend found ${check}_slack_${corner}_ns $slack
    }
  }

  # The router's count and the nets that break the antenna rule after it, both from its metrics.
  set metrics [glob -nocomplain -directory $run -- logs/*/*/*/5_2_route.json]
  if {[llength $metrics] != 1} { error "$run holds [llength $metrics] routing metrics files" }
  set path [lindex $metrics 0]
  set text [read_text $path]
  set drc [metric $text detailedroute__route__drc_errors $path]
  set antenna [metric $text detailedroute__antenna__violating__nets $path]
  lappend found route_violations [expr {$drc + $antenna}]
  return $found
}

proc print_figures {run} {
  if {[catch {figures $run} found]} { fail $found }
  foreach {name value} $found {
    puts "$name = $value"
  }
}

if {[lindex $argv 0] eq "--read" && [llength $argv] == 2} {
  print_figures [lindex $argv 1]
  exit 0
}
if {[llength $argv] != 1} {
  fail "usage: flow.tcl RUN_FOLDER (runs the flow there) or flow.tcl --read RUN_FOLDER"
}
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)]} { fail "$name is not set" }
}
set run [file normalize [lindex $argv 0]]
file mkdir $run

# Yosys's abc hangs on a long TMPDIR.
set env(TMPDIR) /tmp
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $source config.mk] WORK_HOME=$run NUM_CORES=2]

# the flow's own settings
set names {RESULTS_DIR CORNERS SLOW_LIB_FILES FAST_LIB_FILES SDC_FILE}
if {[catch {exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1} text]} {
  fail "cannot read the flow's settings: $text"
}
foreach line [split $text \n] {
  if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} { set setting($name) [string trim $value] }
}
foreach name $names {
  if {![info exists setting($name)]} { fail "the flow does not give $name" }
}
if {$setting(CORNERS) ne $corners} {
  fail "the flow's corners are '$setting(CORNERS)', not '$corners'"
}
set results $setting(RESULTS_DIR)

# RTL to a routed block
if {[catch {exec {*}$make >& [file join $run flow.log]}]} {
  fail "the flow stopped; see [file join $run flow.log]"
}
if {[catch {read_text [file join $results 6_final.v]} netlist]} { fail $netlist }
if {![regexp {sky130_fd_sc_hd__dlclkp_1\s+clock_gate\s*\(} $netlist]} {
  fail "the routed netlist has lost the clock gate sky130_fd_sc_hd__dlclkp_1"
}

# each corner in a session of its own
set env(TIMING_ODB) [file join $results 6_final.odb]
set env(TIMING_SPEF) [file join $results 6_final.spef]
set env(TIMING_SDC) $setting(SDC_FILE)
foreach corner $corners {
  set env(TIMING_LIBS) $setting([string toupper $corner]_LIB_FILES)
  set log [file join $run timing_$corner.rpt]
  if {[catch {exec openroad -no_init -no_splash -exit [file join $source timing.tcl] >& $log}]} {
    fail "the timing session of the $corner corner stopped; see $log"
  }
}

print_figures $run
