# ============================================================================
# test_trim.tcl    Trim search deck on cores with known answers
# ============================================================================

source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]

set rootDir [file normalize [file join [file dirname [info script]] ..]]
set workDir [file join [pwd] build tests trim]
file mkdir $workDir

# The search deck around the behavioural core, its settings on the instance
proc trim_run {name settings} {
    global rootDir workDir
    set includes ".param vdd=1.8 dvdd=1.8\n.include [file join $rootDir tests cases stub_core.spice]"
    set fixture [file join $workDir fixture_$name.spice]
    set text [read_file [file join $rootDir benches fixture.spice]]
    regsub {IOUT0 IOUT1 IOUT2 IOUT3 etamir_core} $text "IOUT0 IOUT1 IOUT2 IOUT3 etamir_core $settings" text
    write_file $fixture $text
    return [spice::run $workDir $name [trim::deck $includes $fixture 1.8] \
        {trimmed moved iout_ua iout_moved_ua iout_moved_out_ua}]
}

check "search lands on the last code below target" {
    expect_equal [expr {round([dict get [trim_run middle {target=55.3}] trimmed])}] 55
}

check "search reaches low and high codes" {
    expect_equal [expr {round([dict get [trim_run low {target=12.7}] trimmed])}] 12
    expect_equal [expr {round([dict get [trim_run high {target=100.2}] trimmed])}] 100
}

check "holds read the trimmed, next and half-out currents" {
    set found [trim_run currents {target=55.3 lsb=0.003}]
    expect_equal [expr {round([dict get $found moved])}] 56
    expect_near [dict get $found iout_ua] [expr {10 * (1 + 0.003 * (55.5 - 55.3))}] 0.001
    expect_near [dict get $found iout_moved_ua] [expr {10 * (1 + 0.003 * (56.5 - 55.3))}] 0.001
    expect_near [dict get $found iout_moved_out_ua] [expr {10 * (1 + 0.003 * (56 - 55.3))}] 0.001
    set figures [trim::figures $found 10.0]
    expect_near [dict get $figures step_pct] [expr {100 * 0.03 / 10.006}] 0.002
    expect_near [dict get $figures half_lsb] 0.5 0.01
}

check "the top code steps down for its second hold" {
    set found [trim_run top {target=130 lsb=0.003}]
    expect_equal [expr {round([dict get $found trimmed])}] 127
    expect_equal [expr {round([dict get $found moved])}] 126
    set figures [trim::figures $found 10.0]
    if {[dict get $figures step_pct] <= 0} {
        error "step at the top code reads [dict get $figures step_pct]%, not positive"
    }
    expect_near [dict get $figures half_lsb] 0.5 0.01
}

check "an inverted comparator does not land on the answer" {
    set code [expr {round([dict get [trim_run inverted {target=55.3 invert=1}] trimmed])}]
    if {$code == 55} {
        error "an inverted comparator gave the same code"
    }
}

check "figures of a known search, and of the same search stepped down" {
    set up [trim::figures {trimmed 40 moved 41 iout_ua 10.1 iout_moved_ua 10.14
        iout_moved_out_ua 10.12} 10.0]
    expect_near [dict get $up iout_error_pct] 1.0 1e-9
    expect_near [dict get $up step_pct] [expr {100 * 0.04 / 10.1}] 1e-9
    expect_near [dict get $up half_lsb] 0.5 1e-9
    set down [trim::figures {trimmed 41 moved 40 iout_ua 10.14 iout_moved_ua 10.1
        iout_moved_out_ua 10.08} 10.0]
    expect_near [dict get $down step_pct] [expr {100 * 0.04 / 10.1}] 1e-9
    expect_near [dict get $down half_lsb] 0.5 1e-9
}

check "garbled search figures fail" {
    expect_error "*reads*" {trim::figures {trimmed 40 moved 41 iout_ua x
        iout_moved_ua 10.14 iout_moved_out_ua 10.12} 10.0}
    expect_error "*not next to*" {trim::figures {trimmed 40 moved 43 iout_ua 10
        iout_moved_ua 10.14 iout_moved_out_ua 10.12} 10.0}
    expect_error "*sourced*" {trim::figures {trimmed 40 moved 41 iout_ua -1
        iout_moved_ua 10.14 iout_moved_out_ua 10.12} 10.0}
}

check "a bad search setting fails" {
    expect_error "*not a positive number*" {trim::control 1.8 4e-6 {7e-6 6e-6 5e-6 4e-6 3e-6 0} 0.3e-6 4e-6 1e-6}
    expect_error "*not a positive number*" {trim::control x 4e-6 {7e-6 6e-6 5e-6 4e-6 3e-6 3e-6} 0.3e-6 4e-6 1e-6}
    expect_error "*six waits*" {trim::control 1.8 4e-6 {7e-6 6e-6} 0.3e-6 4e-6 1e-6}
}
