#!/usr/bin/env tclsh
# ============================================================================
# start.tcl    Outputs after a supply ramp, clock on time or late
# ============================================================================

namespace eval start {}

set start::root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core} {
    source [file join $start::root scripts $script.tcl]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# AVDD and DVDD rise over 10 us with PD_N following DVDD. In ramp the clock
# runs from the start; in late CLK stays low until 25 us, so the switched
# resistor is open and the outputs must sit near zero, judged over idle
# from 20 to 25 us. Each run steps at step up to handover and at 0.25 ns
# after it, from the state it reached. Times in us of the whole run.
#
# The ramp steps at 1 ns with the clock running. That step puts the clock
# generator's inner edges late and leaves the handover state slightly off,
# and the 6 us at 0.25 ns before the first checkpoint settle it out:
# against the whole run at 0.25 ns the settled outputs agreed within 0.03%
# and ended at the same checkpoint at tt, slow_cold and fast_hot. With no
# clock nothing in the core switches, so late steps at 2 ns up to the clock
# start; against 0.25 ns its idle currents agreed within 0.15% and every
# node at 25 us within 0.2 mV, at tt and slow_cold. At 10 ns the idle
# current at slow_cold read 0.5% low and the array's floating nodes sat
# 1.4 mV off.
set start::cases {
    ramp {clock 0  handover 10 first 16 last 40 step 1n}
    late {clock 25 handover 25 first 31 last 60 step 2n idle_from 20}
}

# Settling rule: the last two microsecond means of every output within
# 0.5%, fine against the rows' 7.5 to 12.5 uA
set start::tolerance 5e-3
set start::clocked_step 0.25n
set start::period_us 0.05

proc start::case {name} {
    if {![dict exists $start::cases $name]} {
        error "no start-up case '$name', only [join [dict keys $start::cases] {, }]"
    }
    return [dict get $start::cases $name]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
proc start::deck {title includes core settings extra control} {
    return [loop::core_deck $title $includes $core [core::parameters $settings] \
        [core::fixture $settings] $extra $control follow]
}

# Ramp up to the handover, with the idle means where the case has them. The
# last point's node voltages go to the state file.
proc start::ramp_deck {name includes core {step ""}} {
    set case [start::case $name]
    set handover [dict get $case handover]
    if {$step eq ""} {
        set step [dict get $case step]
    }
    set settings [dict create tclk [dict get $case clock]u nclk 0 ramp 0 tramp 10u]
    set lines [list "save i(VO0) i(VO1) i(VO2) i(VO3)" "option klu" "set numdgt=10" \
        "tran $step ${handover}u 0 $step"]
    if {[dict exists $case idle_from]} {
        for {set out 0} {$out < 4} {incr out} {
            lappend lines \
                "meas tran idle$out avg i(VO$out) from=[dict get $case idle_from]u to=${handover}u" \
                "let idle${out}_ua = 1e6 * idle$out" \
                "echo \"idle${out}_ua = \$&idle${out}_ua\""
        }
    }
    lappend lines "wrnodev start_$name.ic"
    return [start::deck "start-up $name, supply ramp" $includes $core $settings "" \
        [join $lines "\n"]]
}

# From the handover state with the clock running, stopping at whole
# microseconds from first until every output has settled or last is
# reached. Time zero of this run is the handover, so ELAPSED reads the time
# of the whole run. The handover falls on a whole clock period, and the
# clock starts again from its first edge at zero. The run takes no uic:
# its operating point holds the core's nodes at the handover state and
# solves the fixture's nodes and the devices' inner nodes, which wrnodev
# leaves out.
proc start::clocked_deck {name includes core initial {step ""}} {
    set case [start::case $name]
    foreach key {clock handover first last} {
        set $key [dict get $case $key]
    }
    if {$step eq ""} {
        set step $start::clocked_step
    }
    set periods [expr {($handover - $clock) / $start::period_us}]
    if {$periods < 0 || abs($periods - round($periods)) > 1e-6} {
        error "handover at $handover us is no whole clock period after $clock us"
    }
    set settings [dict create tclk 0 nclk 0 ramp 1 tramp 1n]
    set elapsed "VELAPSED ELAPSED 0 pwl(0 $handover 1m [expr {$handover + 1000}])"
    set lines [list \
        "save i(VO0) i(VO1) i(VO2) i(VO3) v(ELAPSED)" \
        "option klu" \
        "set numdgt=10" \
        "let next = $first" \
        "let last = $last" \
        "let settled = 0" \
        "stop when v(ELAPSED) gt \$&next" \
        "tran $step [expr {$last - $handover}]u 0 $step" \
        "while settled eq 0" \
        "  let settled = 1" \
        "  let early_from = (next - [expr {$handover + 2}]) * 1e-6" \
        "  let late_from = (next - [expr {$handover + 1}]) * 1e-6" \
        "  let late_to = (next - $handover) * 1e-6"]
    for {set out 0} {$out < 4} {incr out} {
        lappend lines \
            "  let early$out = 0" \
            "  let late$out = 0" \
            "  meas tran early$out avg i(VO$out) from=\$&early_from to=\$&late_from" \
            "  meas tran late$out avg i(VO$out) from=\$&late_from to=\$&late_to" \
            "  let settled = settled and (late$out ne 0) and (abs(late$out - early$out) le $start::tolerance * abs(late$out))"
    }
    lappend lines \
        "  if settled eq 0" \
        "    if next ge last" \
        "      break" \
        "    end" \
        "    delete all" \
        "    let next = next + 1" \
        "    stop when v(ELAPSED) gt \$&next" \
        "    resume" \
        "  end" \
        "end" \
        "echo \"start_end_us = \$&next\""
    for {set out 0} {$out < 4} {incr out} {
        lappend lines \
            "let early${out}_ua = 1e6 * early$out" \
            "let late${out}_ua = 1e6 * late$out" \
            "echo \"early${out}_ua = \$&early${out}_ua\"" \
            "echo \"late${out}_ua = \$&late${out}_ua\""
    }
    return [start::deck "start-up $name, clocked from the handover" $includes $core \
        $settings "$elapsed\n$initial" [join $lines "\n"]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# .ic lines for the core's nodes from the state file that wrnodev wrote at
# handover us. Nodes outside the core are left to the initial operating
# point, where sources and the fixture's own parts set them.
proc start::initial_conditions {text handover} {
    if {![regexp -line {^\*\s*Recorded at simulation time:\s*(\S+)\s*$} $text -> time] ||
            ![string is double -strict $time] || [string match -nocase *n* $time] ||
            abs($time - $handover * 1e-6) > 1e-12} {
        error "handover state was not recorded at $handover us"
    }
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$} $line -> node value]} {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "node $node reads '$value' in the handover state"
            }
            lappend lines "$node = $value"
        }
    }
    return [averaged::initial_conditions [join $lines "\n"] xdut. {}]
}

# Idle means in uA, one for each output
proc start::idle_figures {found} {
    set idle {}
    for {set out 0} {$out < 4} {incr out} {
        set value [dict get $found idle${out}_ua]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "output $out: idle mean reads '$value'"
        }
        lappend idle $value
    }
    return $idle
}

# The checkpoint that ended the clocked run and its last microsecond means
# in uA, as a dict of end_us and outputs. Each mean must agree with the
# microsecond before within the tolerance, and the run must have ended at a
# whole microsecond from the case's first to its last checkpoint.
proc start::settled_figures {name found} {
    set case [start::case $name]
    set ended [dict get $found start_end_us]
    if {![string is double -strict $ended] || [string match -nocase *n* $ended] ||
            $ended != round($ended) || $ended < [dict get $case first] ||
            $ended > [dict get $case last]} {
        error "clocked run ended at '$ended' us"
    }
    set ended [expr {int(round($ended))}]
    set outputs {}
    for {set out 0} {$out < 4} {incr out} {
        set early [dict get $found early${out}_ua]
        set late [dict get $found late${out}_ua]
        foreach {label value} [list early $early late $late] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "output $out: $label mean reads '$value'"
            }
        }
        if {$late == 0 || abs($late - $early) > $start::tolerance * abs($late)} {
            error [format "output %d unsettled at %d us, means %.6g and %.6g uA" \
                $out $ended $early $late]
        }
        lappend outputs $late
    }
    return [dict create end_us $ended outputs $outputs]
}

# Both runs of a case in folder, as a dict of idle, the idle means in uA
# (empty where the case has none), and clocked, the figures that the
# clocked run printed
proc start::run {name folder includes core} {
    set case [start::case $name]
    set wanted {}
    if {[dict exists $case idle_from]} {
        for {set out 0} {$out < 4} {incr out} {
            lappend wanted idle${out}_ua
        }
    }
    set state [file join $folder start_$name.ic]
    file delete -force $state
    set found [spice::run $folder start_${name}_ramp [start::ramp_deck $name $includes $core] $wanted]
    set idle {}
    if {[dict exists $case idle_from]} {
        set idle [start::idle_figures $found]
    }

    if {![file exists $state]} {
        error "ramp run wrote no [file tail $state]"
    }
    set initial [start::initial_conditions [spice::file_text $state] [dict get $case handover]]
    set wanted {start_end_us}
    for {set out 0} {$out < 4} {incr out} {
        lappend wanted early${out}_ua late${out}_ua
    }
    set clocked [spice::run $folder start_${name}_clocked \
        [start::clocked_deck $name $includes $core $initial] $wanted]
    return [dict create idle $idle clocked $clocked]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::require start.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    if {[llength $argv] != 1 || [catch {start::case [lindex $argv 0]} message]} {
        puts stderr "start.tcl: give one case, [join [dict keys $start::cases] { or }]"
        exit 1
    }
    set name [lindex $argv 0]
    set includes ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
    set core [file join $start::root cells etamir_core.spice]

    if {[catch {start::run $name $env(SIGNOFF_DIR) $includes $core} result]} {
        puts stderr "start.tcl: $result"
        exit 1
    }
    foreach value [dict get $result idle] {
        puts [format "iout_noclock_ua = %.6g" $value]
    }

    # an unsettled run prints no settled figure, so the row fails
    if {[catch {start::settled_figures $name [dict get $result clocked]} settled]} {
        puts stderr "start.tcl: $settled"
        exit 1
    }
    puts "start_end_us = [dict get $settled end_us]"
    foreach value [dict get $settled outputs] {
        puts [format "iout_ua = %.6g" $value]
    }
}
