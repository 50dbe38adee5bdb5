# ============================================================================
# test_fit.tcl    Model fit from block figures against known answers
# ============================================================================

source [file join [file dirname [info script]] .. scripts fit.tcl]

set workDir [file join [pwd] build tests fit]
file mkdir $workDir

# Array figures with bank A at its nominal and bank B 2% larger
proc array_found {} {
    set found [dict create cb_f 10e-12 c_node_f 50e-15 c_filter_f 5e-12 r_filter_ohm 130e3]
    foreach {bank scale} {a 1.0 b 1.02} {
        dict set found c_${bank}_zero [expr {$scale * 1.4e-12}]
        dict set found c_${bank}_half [expr {$scale * (1.4e-12 + 5e-15)}]
        for {set bit 0} {$bit < 7} {incr bit} {
            dict set found c_${bank}_bit$bit [expr {$scale * (1.4e-12 + 10e-15 * (1 << $bit))}]
        }
    }
    return $found
}

check "array: bits, half unit and filter from the mean of the banks" {
    set parameters [fit::array_parameters [array_found]]
    expect_near [dict get $parameters c_zero] 1.364e-12 1e-16
    expect_near [dict get $parameters c_bit6] [expr {1.01 * 640e-15}] 1e-18
    expect_near [dict get $parameters c_bit0] [expr {1.01 * 10e-15}] 1e-19
    expect_near [dict get $parameters c_half] [expr {1.01 * 5e-15}] 1e-19
    expect_near [dict get $parameters filter_tau] 0.65e-6 1e-12
    expect_near [dict get $parameters cb] 10.05e-12 1e-18
}

check "array: node A's own capacitance moves from the banks to CB" {
    set found [array_found]
    dict set found c_node_f 0.0
    set parameters [fit::array_parameters $found]
    expect_near [dict get $parameters c_zero] 1.414e-12 1e-16
    expect_near [dict get $parameters cb] 10e-12 1e-18
    expect_near [dict get $parameters c_bit3] [expr {1.01 * 80e-15}] 1e-19
    dict set found c_node_f -1e-15
    expect_error "*node A reads*" {fit::array_parameters $found}
    dict set found c_node_f 2e-12
    expect_error "*node A reads*" {fit::array_parameters $found}
}

check "array: a bit that takes capacitance away fails" {
    set found [array_found]
    dict set found c_a_bit3 1.3e-12
    dict set found c_b_bit3 1.3e-12
    expect_error "*bit 3 adds*" {fit::array_parameters $found}
}

check "array: a missing figure fails" {
    set found [array_found]
    dict unset found c_b_half
    expect_error "*" {fit::array_parameters $found}
}

# First-order settling of 10 uA with tau after a delay, released at 1 us
proc settling_wave {delay tau} {
    set times {}
    set enable {}
    set currents {}
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 10e-9}]
        lappend times $t
        lappend enable [expr {$t >= 1e-6 ? 1.8 : 0.0}]
        set since [expr {$t - 1e-6 - $delay}]
        lappend currents [expr {$since > 0 ? 10e-6 * (1 - exp(-$since / $tau)) : 0.0}]
    }
    return [list $times $enable $currents]
}

check "settling: tau from the crossover and the delay from the wake" {
    lassign [settling_wave 2e-6 1.5e-6] times enable currents
    set crossover [expr {1.0 / (2 * acos(-1) * 1.5e-6)}]
    lassign [fit::settling $crossover $times $enable $currents] tau delay wake
    expect_near $tau 1.5e-6 1e-12
    expect_near $wake [expr {2e-6 + 1.5e-6 * log(100)}] 20e-9
    expect_near $delay 2e-6 20e-9
}

check "settling: a run that never releases or ends early fails" {
    lassign [settling_wave 2e-6 1.5e-6] times enable currents
    set low [lrepeat [llength $enable] 0.0]
    expect_error "*never released*" {fit::settling 1e5 $times $low $currents}
    expect_error "*ends*" {fit::settling 1e5 [lrange $times 0 1500] [lrange $enable 0 1500] [lrange $currents 0 1500]}
    expect_error "*crossover*" {fit::settling -1 $times $enable $currents}
}

check "every fitted parameter is printed in its unit" {
    set parameters [fit::array_parameters [array_found]]
    foreach {name value} {offset -0.4e-3 tau 1.3e-6 delay 0.65e-6 vref 0.5 f_clk 20e6
            r_trim 50e3 ripple 8e-4 gain 0.975} {
        dict set parameters $name $value
    }
    set printed [spice::figures [fit::report $parameters] {gain c_zero_ff c_bit0_ff c_bit1_ff
        c_bit2_ff c_bit3_ff c_bit4_ff c_bit5_ff c_bit6_ff c_half_ff cb_pf offset_mv tau_us
        delay_us ripple_pct filter_us}]
    expect_near [dict get $printed gain] 0.975 1e-9
    expect_near [dict get $printed c_zero_ff] 1364 1e-3
    expect_near [dict get $printed c_bit6_ff] 646.4 1e-3
    expect_near [dict get $printed c_half_ff] 5.05 1e-4
    expect_near [dict get $printed cb_pf] 10.05 1e-6
    expect_near [dict get $printed offset_mv] -0.4 1e-6
    expect_near [dict get $printed tau_us] 1.3 1e-6
    expect_near [dict get $printed delay_us] 0.65 1e-6
    expect_near [dict get $printed ripple_pct] 0.08 1e-6
    expect_near [dict get $printed filter_us] 0.65 1e-6
}

# 10 uA at a gain of 1.029 needs Cs / (1 - Cs / (2 (CB + Cs))) = 1.9436 pF,
# so Cs = 1.7955 pF and 1.405 pF of fixed part and half unit leave 39.05
# steps of 10 fF
proc gain_parameters {zero} {
    set parameters [dict create cb 10e-12 c_zero $zero c_half 5e-15 delay 1e-6 \
        tau 1e-6 offset 0.0 filter_tau 0.5e-6]
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set parameters c_bit$bit [expr {10e-15 * (1 << $bit)}]
    }
    return $parameters
}

check "gain code: nearest the target at the assumed ratio, ends of the range" {
    expect_equal $core::ratio 1.029
    expect_equal [fit::gain_code [gain_parameters 1.4e-12]] 39
    expect_equal [fit::gain_code [gain_parameters 2.5e-12]] 0
    expect_equal [fit::gain_code [gain_parameters 0.5e-12]] 127
}

check "gain code: a missing or garbled parameter fails" {
    set parameters [gain_parameters 1.4e-12]
    expect_error "*c_bit3*" {fit::gain_code [dict remove $parameters c_bit3]}
    dict set parameters cb garbled
    expect_error "*cb*" {fit::gain_code $parameters}
}
