#!/usr/bin/env tclsh
# ============================================================================
# duty.tcl    Output shift with CLK duty at a held code
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core fit held} {
    source [file join $root scripts $script.tcl]
}

spice::require duty.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP}
set header ".include $env(SIGNOFF_HEADER)"

# The code is chosen at 27 C and 1.8 V, and the duty runs are made at the
# corner's own conditions against 50%
if {[catch {
    set code [held::choose $env(SIGNOFF_DIR) $header $env(SIGNOFF_NETLIST)]
    set centre [lindex [held::outputs duty_50 $env(SIGNOFF_TEMP) $header {}] 0]
    set values {}
    foreach duty {0.4 0.45 0.55 0.6} {
        lappend values [lindex [held::outputs duty_[expr {round($duty * 100)}] \
            $env(SIGNOFF_TEMP) $header [list width [held::width_for $duty]]] 0]
    }
    set shifts [held::shifts $values [lrepeat 4 $centre]]
} message]} {
    puts stderr "duty.tcl: $message"
    exit 1
}

puts "code = $code"
puts [format "iout_duty50_ua = %.5g" $centre]
foreach shift $shifts {
    puts [format "shift_pct = %.4g" $shift]
}
