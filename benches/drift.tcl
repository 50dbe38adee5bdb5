#!/usr/bin/env tclsh
# ============================================================================
# drift.tcl    Drift of every output at a held code
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core fit held} {
    source [file join $root scripts $script.tcl]
}

spice::require drift.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set header ".include $env(SIGNOFF_HEADER)"

# outputs 0 and 1 at low, 2 and 3 at high
proc held_at {temp avdd low high} {
    global header
    set name [string map {- m . p} "run_${temp}_${avdd}_${low}_${high}"]
    return [held::outputs $name $temp [held::conditions $header $temp $avdd] \
        [list vo0 $low vo1 $low vo $high]]
}

if {[catch {
    set code [held::choose $env(SIGNOFF_DIR) $header $env(SIGNOFF_NETLIST)]

    # supply, temperature and output voltage
    set reference [held_at 27 1.8 0.5 0.5]
    set drifts {}
    foreach temp {-40 105} {
        foreach avdd {1.62 1.98} {
            set values [held_at $temp $avdd 0.2 1.0]
            lappend drifts {*}[held::shifts $values $reference]
            foreach value $values out {0 1 2 3} vout {0.2 0.2 1.0 1.0} {
                puts stderr [format "%4d C %.2f V, output %d at %.1f V: %.4f uA" \
                    $temp $avdd $out $vout $value]
            }
        }
    }

    # temperature box at 1.8 V
    set box [list [lindex $reference 0] [lindex [held_at -40 1.8 0.5 0.5] 0] \
        [lindex [held_at 105 1.8 0.5 0.5] 0]]
} message]} {
    puts stderr "drift.tcl: $message"
    exit 1
}

puts "code = $code"
foreach value $reference {
    puts [format "iout_ref_ua = %.5g" $value]
}
foreach drift $drifts {
    puts [format "iout_drift_pct = %.4g" $drift]
}
set span [expr {[tcl::mathfunc::max {*}$box] - [tcl::mathfunc::min {*}$box]}]
puts [format "tc_ppm = %.4g" [expr {1e6 * $span / ([lindex $reference 0] * 145.0)}]]
