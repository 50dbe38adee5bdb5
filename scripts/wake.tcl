#!/usr/bin/env tclsh
# ============================================================================
# wake.tcl    Wake-up time and ripple of the four outputs
# ============================================================================

source [file join [file dirname [info script]] waveform.tcl]

set clockPeriod 50e-9
set finalWindow 2e-6
set rippleWindow 2e-6
set tolerance 0.01

# First rising crossing of half the PD_N swing
proc release_time {times levels} {
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    if {$high - $low < 0.5} {
        error "PD_N never switches"
    }
    set half [expr {0.5 * ($low + $high)}]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $levels 0 end-1] v1 [lrange $levels 1 end] {
        if {$v0 < $half && $v1 >= $half} {
            return [expr {$t0 + ($half - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    error "PD_N has no rising edge"
}

proc measure {path} {
    global clockPeriod finalWindow rippleWindow tolerance
    set columns [waveform::read $path]
    set names [dict keys $columns]
    set times [dict get $columns [lindex $names 0]]
    if {![dict exists $columns pd_n]} {
        error "waveform file $path has no pd_n column"
    }
    set release [release_time $times [dict get $columns pd_n]]
    set end [lindex $times end]
    if {$end - $release < 2 * $finalWindow} {
        error "run ends [expr {($end - $release) * 1e6}] us after release, too short"
    }
    set outputs [lsearch -all -inline -regexp $names {^iout[0-9]$}]
    if {[llength $outputs] == 0} {
        error "waveform file $path has no iout columns"
    }
    set results {}
    foreach name $outputs {
        set values [dict get $columns $name]
        set final [waveform::mean $times $values [expr {$end - $finalWindow}] $end]
        if {$final <= 0} {
            error "$name settles at [expr {$final * 1e6}] uA, not a sourced current"
        }
        lassign [waveform::period_average $times $values $clockPeriod $release] \
            averageTimes averageValues
        set wake [waveform::settle_time $averageTimes $averageValues $final \
            $tolerance $release]
        set ripple [waveform::peak_to_peak $times $values \
            [expr {$end - $rippleWindow}] $end]
        lappend results $name [expr {$wake * 1e6}] [expr {100.0 * $ripple / $final}]
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) wake.txt]}]
    if {[catch {measure $path} results]} {
        puts stderr "wake.tcl: $results"
        exit 1
    }
    foreach {name wake ripple} $results {
        puts [format "wake_us = %.4g" $wake]
        puts [format "ripple_pct = %.4g" $ripple]
    }
}
