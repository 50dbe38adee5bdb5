# ============================================================================
# ripple.tcl    Output ripple from AVDD, by sweep and by transient
# ============================================================================

namespace eval ripple {}

proc ripple::numbers {label values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$label '$value' is not a number"
        }
    }
}

# Worst point of an .ac sweep. magnitudes are the output current per volt
# of AC on AVDD, current is the output's DC current, swing the AVDD ripple
# in V p-p. Returns the ripple in percent p-p of the DC current and the
# frequency where it is worst.
proc ripple::sweep_worst {frequencies magnitudes current swing} {
    set count [llength $frequencies]
    if {$count == 0 || [llength $magnitudes] != $count} {
        error "sweep has $count frequencies and [llength $magnitudes] magnitudes"
    }
    ripple::numbers frequency $frequencies
    ripple::numbers magnitude $magnitudes
    ripple::numbers current [list $current $swing]
    if {$current == 0} {
        error "output carries no DC current"
    }
    set worst {}
    foreach frequency $frequencies magnitude $magnitudes {
        set percent [expr {100.0 * abs($magnitude) * $swing / abs($current)}]
        if {$worst eq "" || $percent > [lindex $worst 0]} {
            set worst [list $percent $frequency]
        }
    }
    return $worst
}

# Shortest whole number of ripple periods that is also a whole number of
# clock periods, the span over which drift is taken off a transient
proc ripple::common_period {frequency clock} {
    ripple::numbers frequency [list $frequency $clock]
    if {$frequency <= 0 || $clock <= 0} {
        error "frequencies $frequency and $clock must be positive"
    }
    for {set count 1} {$count <= 20} {incr count} {
        set period [expr {$count / $frequency}]
        set clocks [expr {$period * $clock}]
        if {abs($clocks - round($clocks)) < 1e-6 * $clocks} {
            return $period
        }
    }
    error "ripple at $frequency Hz shares no short period with the $clock Hz clock"
}

# Peak-to-peak of a transient between two times, in percent of its own mean
# over the same window. The mean over the period before each point is taken
# off first, so a slow drift left from the start does not count as ripple,
# while any ripple whose period divides the given one keeps its full
# swing. The window must start one period after the run does.
proc ripple::transient {times values period from to} {
    ripple::numbers time [list $period $from $to]
    if {$period <= 0} {
        error "ripple period $period is not positive"
    }
    if {$to <= $from} {
        error "ripple window from $from to $to is empty"
    }
    set slack [expr {1e-6 * ($to - $from)}]
    if {[lindex $times end] < $to - $slack || [lindex $times 0] + $period > $from + $slack} {
        error "run from [lindex $times 0] to [lindex $times end] does not cover $from to $to after one period of $period"
    }
    set mean [waveform::mean $times $values $from $to]
    if {$mean == 0} {
        error "output averages zero between $from and $to"
    }
    lassign [waveform::period_average $times $values $period [lindex $times 0]] \
        averageTimes averages
    set residual {}
    set index [expr {[llength $times] - [llength $averageTimes]}]
    foreach value [lrange $values $index end] average $averages {
        lappend residual [expr {$value - $average}]
    }
    set swing [waveform::peak_to_peak $averageTimes $residual $from $to]
    return [expr {100.0 * $swing / abs($mean)}]
}
