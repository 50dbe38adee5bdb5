#!/usr/bin/env tclsh
# ============================================================================
# drift.tcl    Output drift with the trimmed code held
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core trim} {
    source [file join $root scripts $script.tcl]
}

spice::require drift.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set folder $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)

# The corner's process at a given temperature and AVDD, with DVDD at its
# nominal 1.8 V
proc conditions {temp avdd} {
    global env
    return ".include $env(SIGNOFF_HEADER)\n.temp $temp\n.param vdd=$avdd dvdd=1.8"
}

# Output 0 at the held code, settled from the averaged start
proc output_at {code temp avdd vout} {
    global folder netlist
    set name [string map {- m . p} "run_${temp}_${avdd}_${vout}"]
    set found [core::settled_outputs $folder $name [conditions $temp $avdd] $netlist \
        [list word $code half 1 vo $vout vo0 $vout] 6e-6 1e-6]
    return [dict get $found iout0_ua]
}

if {[catch {
    set search [trim::figures [core::search $folder [conditions 27 1.8] $netlist 1.8] 10.0]
    set code [dict get $search code]

    set reference [output_at $code 27 1.8 0.5]
    set drifts {}
    foreach temp {-40 105} {
        foreach avdd {1.62 1.98} {
            foreach vout {0.2 1.0} {
                set value [output_at $code $temp $avdd $vout]
                lappend drifts [expr {100.0 * ($value - $reference) / $reference}]
                puts stderr [format "%4d C %.2f V %.1f V: %.4f uA" $temp $avdd $vout $value]
            }
        }
    }
    set box [list $reference [output_at $code -40 1.8 0.5] [output_at $code 105 1.8 0.5]]
} message]} {
    puts stderr "drift.tcl: $message"
    exit 1
}

puts "code = $code"
puts [format "iout_ref_ua = %.5g" $reference]
foreach drift $drifts {
    puts [format "iout_drift_pct = %.4g" $drift]
}
set span [expr {[tcl::mathfunc::max {*}$box] - [tcl::mathfunc::min {*}$box]}]
puts [format "tc_ppm = %.4g" [expr {1e6 * $span / ($reference * 145.0)}]]
