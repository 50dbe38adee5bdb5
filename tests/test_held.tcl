# ============================================================================
# test_held.tcl    Held-code runs: CLK width, shifts and start ratios
# ============================================================================

foreach script {spice averaged core fit held} {
    source [file join [file dirname [info script]] .. scripts $script.tcl]
}

check "CLK width at 40, 50 and 60% duty" {
    # high time at half swing is width plus 1 ns of edges in 50 ns
    expect_equal [held::width_for 0.5] 24n
    expect_equal [held::width_for 0.4] 19n
    expect_equal [held::width_for 0.6] 29n
}

check "a duty outside the period or garbled fails" {
    expect_error "*outside*" {held::width_for 1.2}
    expect_error "*outside*" {held::width_for 0}
    expect_error "*outside*" {held::width_for 40%}
}

check "shifts against their bases, both signs" {
    set shifts [held::shifts {10.1 9.95} {10.0 10.0}]
    expect_near [lindex $shifts 0] 1.0 1e-9
    expect_near [lindex $shifts 1] -0.5 1e-9
    # the base is the denominator, not the value
    expect_near [lindex [held::shifts {10.0} {8.0}] 0] 25.0 1e-9
}

check "shifts of missing, garbled or zero values fail" {
    expect_error "*2 values against 1 bases*" {held::shifts {10.0 10.1} {10.0}}
    expect_error "*0 values*" {held::shifts {} {}}
    expect_error "*shift of*" {held::shifts {nan} {10.0}}
    expect_error "*shift of*" {held::shifts {10.0} {0}}
}

check "start ratio at a temperature, then the last run's, then the default" {
    set held::scales [dict create]
    expect_near [held::scale_for 27] [core::start_ratio] 1e-12
    dict set held::scales 27.0 1.031
    dict set held::scales -40.0 1.024
    expect_near [held::scale_for 27] 1.031 1e-12
    expect_near [held::scale_for -40.0] 1.024 1e-12
    # a new temperature takes the run made last, in either order
    expect_near [held::scale_for 105] 1.024 1e-12
    set held::scales [dict create -40.0 1.024 27.0 1.031]
    expect_near [held::scale_for 105] 1.031 1e-12
    set held::scales [dict create]
}

check "a run before the code is chosen fails" {
    set held::code ""
    expect_error "*no held code*" {held::outputs run 27 "" {}}
}

check "a start takes its process's ratio, else the typical one" {
    set saved [array get ::env SIGNOFF_PROCESS]
    set ::env(SIGNOFF_PROCESS) ss
    expect_near [core::start_ratio] 1.019 1e-12
    set ::env(SIGNOFF_PROCESS) ff
    expect_near [core::start_ratio] 1.041 1e-12
    set ::env(SIGNOFF_PROCESS) nokit
    expect_near [core::start_ratio] $core::ratio 1e-12
    unset ::env(SIGNOFF_PROCESS)
    expect_near [core::start_ratio] 1.029 1e-12
    array set ::env $saved
}
