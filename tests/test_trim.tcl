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
    return [spice::run $workDir $name [trim::deck $includes $fixture 7 1.8] {code iout_out_ua iout_ua}]
}

check "search lands on the last code below target" {
    expect_equal [expr {round([dict get [trim_run middle {target=55.3}] code])}] 55
}

check "search reaches low and high codes" {
    expect_equal [expr {round([dict get [trim_run low {target=12.7}] code])}] 12
    expect_equal [expr {round([dict get [trim_run high {target=100.2}] code])}] 100
}

check "final output and half unit read their known currents" {
    set found [trim_run currents {target=55.3 lsb=0.003}]
    expect_near [dict get $found iout_out_ua] [expr {10 * (1 + 0.003 * (55 - 55.3))}] 0.001
    expect_near [dict get $found iout_ua] [expr {10 * (1 + 0.003 * (55.5 - 55.3))}] 0.001
}

check "an inverted comparator does not land on the answer" {
    set code [expr {round([dict get [trim_run inverted {target=55.3 invert=1}] code])}]
    if {$code == 55} {
        error "an inverted comparator gave the same code"
    }
}

check "a bad search setting fails" {
    expect_error "*not a positive number*" {trim::control 7 1.8 14e-6 0 0.3e-6 7e-6 2e-6}
    expect_error "*not a positive number*" {trim::control 7 x 14e-6 7e-6 0.3e-6 7e-6 2e-6}
}
