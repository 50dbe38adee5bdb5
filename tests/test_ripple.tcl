# ============================================================================
# test_ripple.tcl    Output ripple against sweeps and waves with known answers
# ============================================================================

source [file join [file dirname [info script]] .. scripts waveform.tcl]
source [file join [file dirname [info script]] .. scripts ripple.tcl]

# A DC current with a sine of the given peak-to-peak, 1 ns steps
proc sine_wave {current swing frequency stop} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    set count [expr {round($stop / 1e-9)}]
    for {set step 0} {$step <= $count} {incr step} {
        set t [expr {$step * 1e-9}]
        lappend times $t
        lappend values [expr {$current + 0.5 * $swing * sin(2 * $pi * $frequency * $t)}]
    }
    return [list $times $values]
}

check "sweep: 3 uA per volt on 10 uA for 100 mV p-p reads 3%" {
    lassign [ripple::sweep_worst {1e4 1e5 1e6} {1e-6 3e-6 2e-6} 10e-6 0.1] percent frequency
    expect_near $percent 3.0 1e-9
    expect_near $frequency 1e5 1e-6
}

check "sweep: the worst point is found in either order" {
    lassign [ripple::sweep_worst {1e4 1e5 1e6} {2e-6 1e-6 4e-6} 10e-6 0.1] percent frequency
    expect_near $percent 4.0 1e-9
    expect_near $frequency 1e6 1e-6
    lassign [ripple::sweep_worst {1e6 1e5 1e4} {4e-6 1e-6 2e-6} 10e-6 0.1] percent frequency
    expect_near $percent 4.0 1e-9
    expect_near $frequency 1e6 1e-6
}

check "sweep: a sinking output reads the same as a sourcing one" {
    lassign [ripple::sweep_worst {1e4} {1e-6} -10e-6 0.1] percent
    expect_near $percent 1.0 1e-9
}

check "sweep: garbled, short or currentless input fails" {
    expect_error "*not a number*" {ripple::sweep_worst {1e4 1e5} {1e-6 nan?} 10e-6 0.1}
    expect_error "*magnitudes*" {ripple::sweep_worst {1e4 1e5} {1e-6} 10e-6 0.1}
    expect_error "*magnitudes*" {ripple::sweep_worst {} {} 10e-6 0.1}
    expect_error "*no DC current*" {ripple::sweep_worst {1e4} {1e-6} 0 0.1}
}

check "transient: a 0.2 uA p-p sine on 10 uA reads 2%" {
    lassign [sine_wave 10e-6 0.2e-6 10e6 2e-6] times values
    expect_near [ripple::transient $times $values 100e-9 1e-6 2e-6] 2.0 0.01
}

check "transient: a slow drift from the start is not ripple" {
    lassign [sine_wave 10e-6 0.2e-6 10e6 2e-6] times values
    set drifting {}
    foreach t $times value $values {
        lappend drifting [expr {$value + 0.5e-6 * exp(-$t / 1e-6)}]
    }
    expect_near [ripple::transient $times $drifting 100e-9 1e-6 2e-6] 2.0 0.05
    set sloped {}
    foreach t $times value $values {
        lappend sloped [expr {$value + 0.1 * $t}]
    }
    expect_near [ripple::transient $times $sloped 100e-9 1e-6 2e-6] [expr {20.0 / 10.15}] 0.01
}

check "transient: ripple at half the period keeps its swing" {
    lassign [sine_wave 10e-6 0.4e-6 20e6 2e-6] times values
    expect_near [ripple::transient $times $values 100e-9 1e-6 2e-6] 4.0 0.02
}

check "transient: the window is the one given" {
    lassign [sine_wave 10e-6 0.2e-6 10e6 2e-6] times values
    set quiet [lrepeat [llength $times] 10e-6]
    set mixed [concat [lrange $values 0 999] [lrange $quiet 1000 end]]
    expect_near [ripple::transient $times $mixed 100e-9 0.2e-6 0.9e-6] 2.0 0.01
    expect_near [ripple::transient $times $mixed 100e-9 1.2e-6 2e-6] 0.0 1e-9
}

check "transient: a window outside the run or a bad period fails" {
    lassign [sine_wave 10e-6 0.2e-6 10e6 1e-6] times values
    expect_error "*does not cover*" {ripple::transient $times $values 100e-9 0.5e-6 1.5e-6}
    expect_error "*does not cover*" {ripple::transient $times $values 100e-9 0.05e-6 0.5e-6}
    expect_error "*empty*" {ripple::transient $times $values 100e-9 0.8e-6 0.5e-6}
    expect_error "*not a number*" {ripple::transient $times $values 100e-9 x 0.5e-6}
    expect_error "*not positive*" {ripple::transient $times $values 0 0.5e-6 0.8e-6}
}

check "common period of the ripple and the 20 MHz clock" {
    expect_near [ripple::common_period 10e6 20e6] 100e-9 1e-15
    expect_near [ripple::common_period 20e6 20e6] 50e-9 1e-15
    expect_near [ripple::common_period 10e3 20e6] 100e-6 1e-12
    expect_near [ripple::common_period 3e6 20e6] 1e-6 1e-13
    expect_near [ripple::common_period 40e6 20e6] 50e-9 1e-15
}

check "a ripple frequency with no short common period, or garbage, fails" {
    expect_error "*no short period*" {ripple::common_period 7.77e6 20e6}
    expect_error "*not a number*" {ripple::common_period 10MHz 20e6}
    expect_error "*positive*" {ripple::common_period -1e6 20e6}
}
