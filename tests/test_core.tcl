# ============================================================================
# test_core.tcl    Settling check of clocked runs, phase check
# ============================================================================

foreach script {spice averaged core} {
    source [file join [file dirname [info script]] .. scripts $script.tcl]
}

# Means of the last two microseconds of a known signal, as the run takes
# them: a step response 10 * (1 - 0.05 exp(-t / tau)) uA
proc tail_means {tau length} {
    set times {}
    set values {}
    for {set step 0} {$step <= 8000} {incr step} {
        set time [expr {$length * $step / 8000.0}]
        lappend times $time
        lappend values [expr {10.0 * (1.0 - 0.05 * exp(-$time / $tau))}]
    }
    return [list [waveform::mean $times $values [expr {$length - 2e-6}] [expr {$length - 1e-6}]] \
        [waveform::mean $times $values [expr {$length - 1e-6}] $length]]
}

check "a settled signal gives its last microsecond" {
    source [file join [file dirname [info script]] .. scripts waveform.tcl]
    # tau 0.5 us over 8 us: the last two means differ by about 1e-8 of 10 uA
    lassign [tail_means 0.5e-6 8e-6] early late
    expect_near [core::settled run "output 0" $early $late] 10.0 1e-6
}

check "an unsettled signal is refused and printed" {
    # tau 2 us over 4 us: the last two means differ by about 0.5%
    lassign [tail_means 2e-6 4e-6] early late
    if {abs($late - $early) / $late < 0.004} {
        error "test signal differs by only [expr {($late - $early) / $late}]"
    }
    expect_error "*gain is unsettled at output 0*" {core::settled gain "output 0" $early $late}
}

check "the 0.02% edge from both sides, rising and falling" {
    expect_near [core::settled run out 10.0 10.00199] 10.00199 1e-12
    expect_near [core::settled run out 10.00199 10.0] 10.0 1e-12
    expect_error "*unsettled*" {core::settled run out 10.0 10.00201}
    expect_error "*unsettled*" {core::settled run out 10.00201 10.0}
    expect_error "*unsettled*" {core::settled run out 10.0 10.02}
    expect_error "*unsettled*" {core::settled run out 10.0 9.98}
}

check "a missing or garbled mean fails" {
    expect_error "*early mean reads ''*" {core::settled run out "" 10.0}
    expect_error "*late mean reads 'nan'*" {core::settled run out 10.0 nan}
    expect_error "*late mean reads '1.0.0'*" {core::settled run out 10.0 1.0.0}
    expect_error "*averages zero*" {core::settled run out 0.0 0.0}
}

check "the two windows are the last two whole microseconds" {
    set lines [split [core::tail_control 2 4e-6] "\n"]
    expect_equal [lindex $lines 0] "meas tran early2 avg i(VO2) from=2e-6 to=3e-6"
    expect_equal [lindex $lines 1] "meas tran late2 avg i(VO2) from=3e-6 to=4e-6"
    expect_error "*shorter than two*" {core::tail_control 0 1.5e-6}
    expect_error "*shorter than two*" {core::tail_control 0 x}
}

check "one series phase high at the operating point" {
    loop::check_phases "avdd = 1.8\nxdut.phia = 1.8\nxdut.phib = 1e-9\n"
    loop::check_phases "avdd = 1.62\nxdut.phia = 2e-3\nxdut.phib = 1.62\n"
    expect_error "*both series phases are high*" {loop::check_phases "avdd = 1.8\nxdut.phia = 1.8\nxdut.phib = 1.79\n"}
    expect_error "*both series phases are low*" {loop::check_phases "avdd = 1.8\nxdut.phia = 0\nxdut.phib = 0\n"}
    expect_error "*xdut.phib sits at 0.50*" {loop::check_phases "avdd = 1.8\nxdut.phia = 1.8\nxdut.phib = 0.9\n"}
    expect_error "*no single value of xdut.phia*" {loop::check_phases "avdd = 1.8\nxdut.phib = 0\n"}
}

check "an output with its own voltage leaves vo" {
    set lines [split [core::fixture {vo1 0.2}] "\n"]
    foreach {name value} {VO0 "VO0 O0 0 {vo0}" VO1 "VO1 O1 0 {vo1}" VO2 "VO2 O2 0 {vo}" VO3 "VO3 O3 0 {vo}"} {
        set found [lsearch -all -inline -regexp $lines "^$name\\s"]
        expect_equal $found [list $value]
    }
    set line [core::parameters {vo1 0.2 vo 1.0}]
    if {![string match "* vo1=0.2*" $line] || ![string match "* vo=1.0*" $line]} {
        error "parameters read '$line'"
    }
}
