#!/usr/bin/env tclsh
# ============================================================================
# drift.tcl    Output drift with the fitted model's code held
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core fit} {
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

# Every output at the held code, outputs 0 and 1 at low and 2 and 3 at
# high. Clocked starts take the fit's ratio of clocked to averaged output.
proc outputs_at {code temp avdd low high} {
    global folder netlist scale
    set name [string map {- m . p} "run_${temp}_${avdd}_${low}_${high}"]
    set found [core::settled_outputs $folder $name [conditions $temp $avdd] $netlist \
        [list word $code half 1 vo0 $low vo1 $low vo $high] $fit::length \
        "" "" {} $scale]
    return [lmap out {0 1 2 3} {dict get $found iout${out}_ua}]
}

if {[catch {
    set fit [fit::trim $folder [conditions 27 1.8] $netlist 1.8 1.8]
    set code [dict get $fit search code]
    set scale [dict get $fit scale]

    set reference [outputs_at $code 27 1.8 0.5 0.5]
    set drifts {}
    foreach temp {-40 105} {
        foreach avdd {1.62 1.98} {
            set values [outputs_at $code $temp $avdd 0.2 1.0]
            foreach value $values base $reference out {0 1 2 3} vout {0.2 0.2 1.0 1.0} {
                lappend drifts [expr {100.0 * ($value - $base) / $base}]
                puts stderr [format "%4d C %.2f V, output %d at %.1f V: %.4f uA" \
                    $temp $avdd $out $vout $value]
            }
        }
    }
    set box [list [lindex $reference 0] [lindex [outputs_at $code -40 1.8 0.5 0.5] 0] \
        [lindex [outputs_at $code 105 1.8 0.5 0.5] 0]]
} message]} {
    puts stderr "drift.tcl: $message"
    exit 1
}

puts "code = $code"
puts [format "gain = %.6g" [dict get $fit parameters gain]]
foreach value $reference {
    puts [format "iout_ref_ua = %.5g" $value]
}
foreach drift $drifts {
    puts [format "iout_drift_pct = %.4g" $drift]
}
set span [expr {[tcl::mathfunc::max {*}$box] - [tcl::mathfunc::min {*}$box]}]
set reference0 [lindex $reference 0]
puts [format "tc_ppm = %.4g" [expr {1e6 * $span / ($reference0 * 145.0)}]]
