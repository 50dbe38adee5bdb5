#!/usr/bin/env tclsh
# ============================================================================
# logic.tcl    Trim logic bench and reset test on the model
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]

namespace eval logic {}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
# Fitted by the trim bench on the linear array at each corner
# (signoff sim signoff/etamir.toml trim --corner NAME on commit 15decb3),
# typed in because benches share no results.
proc logic::corner_parameters {corner} {
    set common {
        vref       0.5
        f_clk      20e6
        r_trim     50e3
    }
    switch -- $corner {
        tt {
            set fitted {
                gain       1.0305
                cb         10.081e-12
                c_zero     1413.9e-15
                c_bit0     6.665e-15
                c_bit1     12.965e-15
                c_bit2     26.285e-15
                c_bit3     52.21e-15
                c_bit4     104.3e-15
                c_bit5     208.42e-15
                c_bit6     416.83e-15
                c_half     3.33e-15
                ripple     0.70928e-3
                delay      0.26235e-6
                tau        1.3089e-6
                offset     0.0112e-3
                filter_tau 0.65547e-6
            }
        }
        slow_cold {
            set fitted {
                gain       1.0206
                cb         11.293e-12
                c_zero     1605.2e-15
                c_bit0     7.83e-15
                c_bit1     15.3e-15
                c_bit2     31.0e-15
                c_bit3     61.64e-15
                c_bit4     123.16e-15
                c_bit5     246.16e-15
                c_bit6     492.29e-15
                c_half     3.915e-15
                ripple     0.55484e-3
                delay      2.7893e-6
                tau        1.6917e-6
                offset     0.0615e-3
                filter_tau 0.82608e-6
            }
        }
        fast_hot {
            set fitted {
                gain       1.0425
                cb         8.9308e-12
                c_zero     1237.3e-15
                c_bit0     5.67e-15
                c_bit1     10.98e-15
                c_bit2     22.26e-15
                c_bit3     44.16e-15
                c_bit4     88.2e-15
                c_bit5     176.25e-15
                c_bit6     352.49e-15
                c_half     2.83e-15
                ripple     1.3592e-3
                delay      0.83718e-6
                tau        0.98863e-6
                offset     -0.0341e-3
                filter_tau 0.50087e-6
            }
        }
        default {
            error "no model parameters for corner '$corner'"
        }
    }
    return [dict merge $common $fitted]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
set logic::failures 0

proc logic::fail {label message} {
    incr logic::failures
    puts stderr "$label: $message"
}

# One search through the trim flow's own script. A search that never ends
# is a failed check, any other error stops the bench.
proc logic::search {label name parameters} {
    if {[catch {model::search [file join $::folder $name] $parameters} found options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {MODEL UNFINISHED}} {
            logic::fail $label $found
            return {}
        }
        return -options $options $found
    }
    return $found
}

# One scenario of logic_tb.sv. Its failures are added to the count and
# its printed failure lines passed on.
proc logic::bench {label name parameters scenario {stuck 0} {plusargs {}}} {
    set folder [file join $::folder $name]
    set image [model::compile $folder [file join $::root benches logic_tb.sv] $parameters \
        [list stuck $stuck]]
    set text [model::simulate $image $name [concat +scenario=$scenario $plusargs]]
    set wanted {checks failures}
    if {$scenario eq "reset"} {
        lappend wanted unknown_outputs
    }
    set found [model::figures $text $wanted $wanted]
    if {[dict get $found checks] == 0} {
        error "run $name made no checks"
    }
    incr logic::failures [dict get $found failures]
    foreach line [split $text "\n"] {
        if {[string match "failure: *" $line]} {
            puts stderr "$label: [string range $line 9 end]"
        }
    }
    return $found
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "logic.tcl: SIGNOFF_DIR is not set"
    exit 1
}
set folder [file join $env(SIGNOFF_DIR) logic]
file mkdir $folder

if {[catch {
    set typical [logic::corner_parameters tt]
    set slow    [logic::corner_parameters slow_cold]

    # ------------------------------------------------------------------------
    # Case 1: search against the best code at each corner
    # ------------------------------------------------------------------------
    foreach corner {tt slow_cold fast_hot} {
        set found [logic::search "case 1 ($corner)" search_$corner [logic::corner_parameters $corner]]
        if {$found eq ""} {
            continue
        }
        dict with found {}
        puts "case 1 at $corner: code $code, best code $best_code"
        if {abs($search_error_codes) > 1} {
            logic::fail "case 1 ($corner)" "search chose code $code, best code $best_code"
        }
        if {$corner eq "tt"} {
            set typical_code $best_code
        }
    }

    # ------------------------------------------------------------------------
    # Cases 2 to 6 and the reset test
    # ------------------------------------------------------------------------
    logic::bench "case 2 (random registers)" power_random $typical power_up 0 +fill=random
    logic::bench "case 2 (registers all ones)" power_ones $typical power_up 0 +fill=ones
    logic::bench "case 3 (start high at release)" release $slow release
    logic::bench "case 4 (comparator stuck high)" stuck_high $typical stuck 1
    logic::bench "case 4 (comparator stuck low)" stuck_low $typical stuck -1
    logic::bench "case 5 (search dropped)" abort $typical abort
    foreach corner {tt slow_cold fast_hot} {
        logic::bench "case 6 ($corner)" timing_$corner [logic::corner_parameters $corner] timing
    }
    set reset [logic::bench "reset test" reset $typical reset]

    # ------------------------------------------------------------------------
    # Case 7: trimmed error across one step
    # ------------------------------------------------------------------------
    # The gain places the comparator's threshold, VREF plus the offset, at
    # six points inside the step above the typical best code, with the half
    # unit out as the search sees it. Every search then ends on that code,
    # and the half unit must centre the errors on the offset's own share.
    # Placing the threshold rather than the target keeps the array's uneven
    # neighbouring steps out of the mean.
    if {![info exists typical_code] || $typical_code >= 127} {
        error "case 7 needs the typical search's best code below 127"
    }
    set unit [dict merge $typical {gain 1.0}]
    set lower [model::current $unit $typical_code 0]
    set upper [model::current $unit [expr {$typical_code + 1}] 0]
    set step_pct [expr {100.0 * ($upper - $lower) / $lower}]
    set vref [dict get $typical vref]
    set wanted [expr {$vref / [dict get $typical r_trim]}]
    set points 6
    foreach offset {-1.0e-3 0.0 1.0e-3} {
        set label "case 7 (offset [expr {$offset * 1e3}] mV)"
        set expected_pct [expr {100.0 * $offset / $vref}]
        set threshold [expr {$wanted * ($vref + $offset) / $vref}]
        set errors {}
        for {set point 0} {$point < $points} {incr point} {
            set position [expr {($point + 0.5) / $points}]
            set gain [expr {$threshold / ($lower + $position * ($upper - $lower))}]
            set name [format "step_%+.0fuv_%d" [expr {$offset * 1e6}] $point]
            set found [logic::search $label $name [dict merge $typical [list gain $gain offset $offset]]]
            if {$found eq ""} {
                continue
            }
            set error_pct [expr {100.0 * ([dict get $found iout_ua] * 1e-6 / $wanted - 1.0)}]
            lappend errors $error_pct
            if {abs($error_pct - $expected_pct) > 0.65 * $step_pct} {
                logic::fail $label [format "trimmed error %.3f%% at step position %.2f, expected %.3f%% within %.3f%%" \
                    $error_pct $position $expected_pct [expr {0.65 * $step_pct}]]
            }
        }
        if {[llength $errors] != $points} {
            continue
        }
        set mean [expr {[tcl::mathop::+ {*}$errors] / $points}]
        puts [format "case 7 at offset %+.1f mV: errors from %.3f%% to %.3f%%, mean %.3f%%, step %.3f%%" \
            [expr {$offset * 1e3}] [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors] \
            $mean $step_pct]
        if {abs($mean - $expected_pct) > 0.15 * $step_pct} {
            logic::fail $label [format "mean trimmed error %.3f%%, expected %.3f%% within %.3f%%" \
                $mean $expected_pct [expr {0.15 * $step_pct}]]
        }
    }
} message]} {
    puts stderr "logic.tcl: $message"
    exit 1
}

puts "failures = $logic::failures"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
