# ============================================================================
# test_model.tcl    Model searches with known answers
# ============================================================================

source [file join [file dirname [info script]] .. scripts model.tcl]

set modelDir [file join [pwd] build tests model]
set modelCases [file join [file dirname [info script]] cases]
file mkdir $modelDir

# Binary array of 10 fF steps on 1 pF, half unit exactly half a step, no
# ripple and no offset. The gain puts code 45 with the half unit in at
# exactly 10 uA, the target of 0.5 V over 50 kOhm, so the search sees the
# target in the middle of code 45's step.
set modelKnown {
    vref 0.5 f_clk 20e6 cb 10e-12 c_zero 1e-12
    c_bit0 10e-15 c_bit1 20e-15 c_bit2 40e-15 c_bit3 80e-15 c_bit4 160e-15
    c_bit5 320e-15 c_bit6 640e-15 c_half 5e-15
    ripple 0 delay 3e-6 tau 1.4e-6 offset 0 filter_tau 0.5e-6 r_trim 50e3
}
set modelCs [expr {1e-12 + 450e-15 + 5e-15}]
dict set modelKnown gain [expr {10e-6 * 2 * (1 - $modelCs / (2 * (10e-12 + $modelCs))) / (0.5 * 20e6 * $modelCs)}]

check "model current at a known code" {
    expect_near [expr {1e6 * [model::current $modelKnown 45 1]}] 10.0 1e-9
    set half_out [expr {[model::current $modelKnown 45 1] - [model::current $modelKnown 45 0]}]
    set step [expr {[model::current $modelKnown 46 0] - [model::current $modelKnown 45 0]}]
    expect_near [expr {$half_out / $step}] 0.5 0.01
}

check "search lands on the known code" {
    set found [model::search [file join $modelDir known] $modelKnown]
    expect_equal [dict get $found code] 45
    expect_equal [dict get $found best_code] 45
    expect_equal [dict get $found search_error_codes] 0
    expect_near [dict get $found iout_ua] 10.0 1e-4
    # TRIM_DONE 4102 cycles after the posedge that first sees TRIM_START,
    # raised half a cycle before it
    expect_near [dict get $found done_us] [expr {4102.5 * 0.05}] 1e-3
}

check "offsets of both signs move the pick" {
    set up [model::search [file join $modelDir offset_up] [dict replace $modelKnown offset 3e-3]]
    expect_equal [dict get $up code] 46
    expect_equal [dict get $up best_code] 45
    expect_equal [dict get $up search_error_codes] 1
    set down [model::search [file join $modelDir offset_down] [dict replace $modelKnown offset -3e-3]]
    expect_equal [dict get $down code] 44
    expect_equal [dict get $down search_error_codes] -1
}

check "gain moves the pick the right way" {
    set gain [dict get $modelKnown gain]
    set found [model::search [file join $modelDir gain_high] [dict replace $modelKnown gain [expr {1.02 * $gain}]]]
    if {[dict get $found code] >= 45 || [dict get $found best_code] >= 45} {
        error "2% more gain gave code [dict get $found code], best [dict get $found best_code]"
    }
    if {abs([dict get $found search_error_codes]) > 1} {
        error "search error [dict get $found search_error_codes] codes"
    }
}

check "missing and garbled parameters fail" {
    expect_error "*gain is missing*" {model::search [file join $modelDir missing] [dict remove $modelKnown gain]}
    expect_error "*not a number*" {model::search [file join $modelDir garbled] [dict replace $modelKnown tau 1.4u]}
    expect_error "*not a number*" {model::header [dict replace $modelKnown cb nan]}
    expect_error "*unknown model parameter*" {model::header [dict replace $modelKnown vdd 1.8]}
    expect_error "*out of range*" {model::header [dict replace $modelKnown r_trim -50e3]}
    expect_error "*not a dict*" {model::header {vref 0.5 f_clk}}
}

check "garbled or missing run output fails" {
    set wanted {code best_code}
    expect_equal [model::figures "code = 45\nbest_code = 44\n" $wanted $wanted] {code 45 best_code 44}
    expect_error "*missing*" {model::figures "code = 45\n" $wanted $wanted}
    expect_error "*not an integer*" {model::figures "code = x\nbest_code = 44\n" $wanted $wanted}
    expect_error "*twice*" {model::figures "code = 45\ncode = 46\nbest_code = 44\n" $wanted $wanted}
    expect_error "*not a number*" {model::figures "iout_ua = nan\n" iout_ua}
    expect_error "*not a number*" {model::figures "iout_ua = 1.0.2\n" iout_ua}
}

check "an Icarus error fails the run" {
    set folder [file join $modelDir broken]
    set image [model::compile $folder [file join $modelCases broken_run.sv] $modelKnown]
    expect_error "*reported an error*" {model::simulate $image broken_run}
    expect_error "*iverilog failed*" {model::compile $folder [file join $modelCases broken_compile.sv] $modelKnown}
}

check "a search that never finishes fails" {
    set stubRoot [file join $modelDir stub]
    file mkdir [file join $stubRoot model] [file join $stubRoot rtl] [file join $stubRoot benches]
    file copy -force [file join $model::root model etamir.sv] [file join $stubRoot model]
    file copy -force [file join $model::root benches logic_search.sv] [file join $stubRoot benches]
    file copy -force [file join $modelCases stub_trim.sv] [file join $stubRoot rtl etamir_trim.sv]
    set savedRoot $model::root
    set model::root $stubRoot
    set status [catch {model::search [file join $modelDir unfinished] $modelKnown} message options]
    set model::root $savedRoot
    expect_equal $status 1
    expect_equal [lrange [dict get $options -errorcode] 0 1] {MODEL UNFINISHED}
}
