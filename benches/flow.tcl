#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl    Trim logic through the OpenROAD flow, routed slack
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts timing.tcl]

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "flow.tcl: $name is not set"
        exit 1
    }
}

set work    [file normalize $env(SIGNOFF_DIR)]
set orfs    [file join $work orfs]
set config  [file join $root flow config.mk]
set make    [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$orfs FLOW_VARIANT=base]

set stage   [file join sky130hd etamir_trim base]
set results [file join $orfs results $stage]
set logs    [file join $orfs logs $stage]
set reports [file join $orfs reports $stage]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

# Last lines of a log, for a failed step
proc tail {path {count 30}} {
    if {[catch {timing::read $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# Every stage runs afresh in the signoff folder, which make would otherwise
# take as up to date.
file delete -force $orfs
file mkdir $orfs
cd $work

# The flow's own lvs target fails as installed, so the run stops at finish,
# after the final report and the GDS.
set makeLog [file join $work flow_make.log]
if {[catch {exec {*}$make finish >$makeLog 2>@1} message]} {
    fail "make finish failed: $message\n[tail $makeLog]"
}

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------
# The Liberty files come from the flow's own settings, so the run is timed at
# the corners that it repaired. One corner is loaded in each session.
if {[catch {exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "the flow's corner settings can't be read: $printed"
}

set slack {}
foreach corner {slow fast} {
    set name [string toupper $corner]_LIB_FILES
    set lines [regexp -all -inline -line "^$name: (.*)\$" $printed]
    if {[llength $lines] != 2 || [llength [lindex $lines 1]] != 1} {
        fail "the flow gives no single Liberty file for $name"
    }
    set report [file join $work timing_$corner.rpt]
    set env(FLOW_LIBERTY) [lindex $lines 1]
    set env(FLOW_ODB)     [file join $results 6_final.odb]
    set env(FLOW_SPEF)    [file join $results 6_final.spef]
    set env(FLOW_SDC)     [file join $root flow constraint.sdc]
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow slack.tcl] \
            >$report 2>@1} message]} {
        fail "timing at the $corner corner failed: $message\n[tail $report]"
    }
    if {[catch {timing::slack $report} found]} {
        fail "$corner corner: $found"
    }
    dict set slack $corner $found
}

# ----------------------------------------------------------------------------
# Routing checks
# ----------------------------------------------------------------------------
set routeLog [file join $logs 5_2_route.log]
if {[catch {
    set violations [timing::route_violations $routeLog [file join $reports 5_route_drc.rpt]]
    set antennas [timing::antenna_violations $routeLog]
} message]} {
    fail $message
}

puts "route_violations = $violations"
puts "antenna_violations = $antennas"
foreach corner {slow fast} {
    puts [format "setup_slack_${corner}_ns = %.4f" [dict get $slack $corner setup]]
    puts [format "hold_slack_${corner}_ns = %.4f" [dict get $slack $corner hold]]
}
