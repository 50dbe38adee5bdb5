# ============================================================================
# test_response.tcl    Step overshoot and settling against known responses
# ============================================================================

source [file join [file dirname [info script]] .. scripts waveform.tcl]
source [file join [file dirname [info script]] .. scripts response.tcl]

# Second-order step of the given damping and natural frequency from
# initial to final at 2 us, 10 ns steps to 20 us
proc second_order {initial final zeta frequency} {
    set pi [expr {acos(-1)}]
    set wn [expr {2 * $pi * $frequency}]
    set wd [expr {$wn * sqrt(1 - $zeta * $zeta)}]
    set phase [expr {acos($zeta)}]
    set times {}
    set values {}
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 1e-8}]
        set fraction 0.0
        if {$t > 2e-6} {
            set u [expr {$t - 2e-6}]
            set fraction [expr {1 - exp(-$zeta * $wn * $u) * sin($wd * $u + $phase) / sqrt(1 - $zeta * $zeta)}]
        }
        lappend times $t
        lappend values [expr {$initial + ($final - $initial) * $fraction}]
    }
    return [list $times $values]
}

# First-order step with time constant tau
proc first_order {initial final tau} {
    set times {}
    set values {}
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 1e-8}]
        set fraction [expr {$t > 2e-6 ? 1 - exp(-($t - 2e-6) / $tau) : 0.0}]
        lappend times $t
        lappend values [expr {$initial + ($final - $initial) * $fraction}]
    }
    return [list $times $values]
}

check "a damping of 0.5 overshoots by 16.3%" {
    lassign [second_order 10e-6 10.1e-6 0.5 200e3] times values
    lassign [response::step $times $values 2e-6 1e-6 2e-6 0.02] overshoot settle
    expect_near $overshoot [expr {100 * exp(-acos(-1) * 0.5 / sqrt(0.75))}] 0.2
}

check "a falling step reads the same overshoot" {
    lassign [second_order 10.1e-6 10e-6 0.5 200e3] times values
    lassign [response::step $times $values 2e-6 1e-6 2e-6 0.02] overshoot
    expect_near $overshoot 16.3 0.2
}

check "a first-order step settles to 2% in tau ln 50 without overshoot" {
    lassign [first_order 10e-6 10.1e-6 1e-6] times values
    lassign [response::step $times $values 2e-6 1e-6 2e-6 0.02] overshoot settle
    expect_near $overshoot 0.0 1e-3
    expect_near $settle [expr {1e-6 * log(50)}] 0.02e-6
}

check "settling follows the time constant, in both directions" {
    lassign [first_order 10e-6 10.1e-6 0.5e-6] times values
    lassign [response::step $times $values 2e-6 1e-6 2e-6 0.02] overshoot fast
    lassign [first_order 10.1e-6 10e-6 1.5e-6] times values
    lassign [response::step $times $values 2e-6 1e-6 2e-6 0.02] overshoot slow
    expect_near $fast [expr {0.5e-6 * log(50)}] 0.02e-6
    expect_near $slow [expr {1.5e-6 * log(50)}] 0.02e-6
}

check "no step, windows outside the run or garbled settings fail" {
    lassign [first_order 10e-6 10e-6 1e-6] times values
    expect_error "*lost*" {response::step $times $values 2e-6 1e-6 2e-6 0.02}
    lassign [first_order 10e-6 10.1e-6 1e-6] times values
    expect_error "*does not hold*" {response::step $times $values 0.5e-6 1e-6 2e-6 0.02}
    expect_error "*does not hold*" {response::step $times $values 19e-6 1e-6 2e-6 0.02}
    expect_error "*not a positive number*" {response::step $times $values 2e-6 1e-6 x 0.02}
}
