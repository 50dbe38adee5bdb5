# ============================================================================
# response.tcl    Overshoot and settling of a step response
# ============================================================================

namespace eval response {}

# Takes a ripple-free response (a period average), the step time, and the
# lengths of the windows before the step and at the end that give the
# initial and final values. Returns the overshoot in percent of the step,
# taken in the step's own direction, and the time after the step at which
# the response last lies outside final +/- tolerance times the step.
proc response::step {times values start before after tolerance} {
    foreach {name value} [list start $start before $before after $after tolerance $tolerance] {
        if {![string is double -strict $value] || ($name ne "start" && $value <= 0)} {
            error "step response: $name '$value' is not a positive number"
        }
    }
    set end [lindex $times end]
    if {[lindex $times 0] > $start - $before || $end - $after <= $start} {
        error "run from [lindex $times 0] to $end does not hold the windows around a step at $start"
    }
    set initial [waveform::mean $times $values [expr {$start - $before}] $start]
    set final [waveform::mean $times $values [expr {$end - $after}] $end]
    set size [expr {$final - $initial}]
    set spread [waveform::peak_to_peak $times $values [expr {$end - $after}] $end]
    if {abs($size) <= 4 * $spread || abs($size) <= 1e-9 * abs($final)} {
        error "step of $size is lost in the final window's spread of $spread"
    }
    set direction [expr {$size > 0 ? 1.0 : -1.0}]
    set peak 0.0
    set last $start
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        set beyond [expr {$direction * ($v - $final)}]
        if {$beyond > $peak} {
            set peak $beyond
        }
        if {abs($v - $final) > $tolerance * abs($size)} {
            set last $t
        }
    }
    return [list [expr {100.0 * $peak / abs($size)}] [expr {$last - $start}]]
}
