#!/usr/bin/env tclsh
# ============================================================================
# main.tcl    Every output at code 64 into 0.5 V
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core} {
    source [file join $root scripts $script.tcl]
}

spice::require main.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}

if {[catch {
    set found [core::settled_outputs $env(SIGNOFF_DIR) main \
        ".include $env(SIGNOFF_HEADER)" $env(SIGNOFF_NETLIST) {word 64} $core::length]
} message]} {
    puts stderr "main.tcl: $message"
    exit 1
}

for {set out 0} {$out < 4} {incr out} {
    puts [format "iout_ua = %.5g" [dict get $found iout${out}_ua]]
}
