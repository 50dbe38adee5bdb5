#!/usr/bin/env tclsh
# ============================================================================
# drift.tcl    Drift and CLK duty shift at the fitted model's code
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core fit} {
    source [file join $root scripts $script.tcl]
}

spice::require drift.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_DVDD}
set folder $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)
set header ".include $env(SIGNOFF_HEADER)"

# The corner's process at a given temperature and AVDD, with DVDD at its
# nominal 1.8 V
proc conditions {temp avdd} {
    global header
    return "$header\n.temp $temp\n.param vdd=$avdd dvdd=1.8"
}

# CLK high time at half swing is width plus 1 ns of edges, in a 50 ns period
proc width_for {duty} {
    return [format %.4gn [expr {$duty * 50.0 - 1.0}]]
}

# Every output at the held code. The ratio of clocked to averaged output
# moves by about 0.5% over temperature, so a clocked start takes the ratio
# of the last run at its temperature, and the fit's before the first.
proc outputs_at {name temp conditions settings} {
    global folder netlist scale scales code
    set temp [expr {double($temp)}]
    set used [expr {[dict exists $scales $temp] ? [dict get $scales $temp] : $scale}]
    set found [core::settled_outputs $folder $name $conditions $netlist \
        [dict merge [list word $code half 1] $settings] $core::length "" "" {} $used]
    dict set scales $temp [expr {$used * [dict get $found iout0_ua] / [core::averaged_ua $folder $name]}]
    return [lmap out {0 1 2 3} {dict get $found iout${out}_ua}]
}

# outputs 0 and 1 at low, 2 and 3 at high
proc held_at {temp avdd low high} {
    set name [string map {- m . p} "run_${temp}_${avdd}_${low}_${high}"]
    return [outputs_at $name $temp [conditions $temp $avdd] [list vo0 $low vo1 $low vo $high]]
}

# One fit at 27 C and 1.8 V serves both the drift and the duty runs, as a
# code fused at test serves the part in the field.
if {[catch {
    set fit [fit::trim $folder [conditions 27 1.8] $netlist 1.8 1.8]
    set code [dict get $fit search code]
    set scale [dict get $fit scale]
    set scales [dict create]

    # drift over supply, temperature and output voltage
    set reference [held_at 27 1.8 0.5 0.5]
    set drifts {}
    foreach temp {-40 105} {
        foreach avdd {1.62 1.98} {
            set values [held_at $temp $avdd 0.2 1.0]
            foreach value $values base $reference out {0 1 2 3} vout {0.2 0.2 1.0 1.0} {
                lappend drifts [expr {100.0 * ($value - $base) / $base}]
                puts stderr [format "%4d C %.2f V, output %d at %.1f V: %.4f uA" \
                    $temp $avdd $out $vout $value]
            }
        }
    }
    set box [list [lindex $reference 0] [lindex [held_at -40 1.8 0.5 0.5] 0] \
        [lindex [held_at 105 1.8 0.5 0.5] 0]]

    # duty at the corner's own conditions, against 50%. Where those are
    # the reference's, its run is the 50% point.
    if {$env(SIGNOFF_TEMP) == 27 && $env(SIGNOFF_VDD) == 1.8 && $env(SIGNOFF_DVDD) == 1.8} {
        set centre [lindex $reference 0]
    } else {
        set centre [lindex [outputs_at duty_50 $env(SIGNOFF_TEMP) $header {}] 0]
    }
    set shifts {}
    foreach duty {0.4 0.45 0.55 0.6} {
        set value [lindex [outputs_at duty_[expr {round($duty * 100)}] $env(SIGNOFF_TEMP) $header \
            [list width [width_for $duty]]] 0]
        lappend shifts [expr {100.0 * ($value - $centre) / $centre}]
    }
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
puts [format "tc_ppm = %.4g" [expr {1e6 * $span / ([lindex $reference 0] * 145.0)}]]
puts [format "iout_duty50_ua = %.5g" $centre]
foreach shift $shifts {
    puts [format "shift_pct = %.4g" $shift]
}
