#!/usr/bin/env tclsh
# ============================================================================
# active.tcl    AVDD and DVDD current of the settled core
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core} {
    source [file join $root scripts $script.tcl]
}

spice::require active.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}

# Supply currents over the last microsecond before the checkpoint that
# ended the run, outputs loaded at 0.5 V
set supplies "meas tran avdd_mean avg i(VAVDD) from=\$&tail_from to=\$&tail_to
meas tran dvdd_mean avg i(VDVDD) from=\$&tail_from to=\$&tail_to
let iavdd_ua = -1e6 * avdd_mean
let idvdd_ua = -1e6 * dvdd_mean
echo \"iavdd_ua = \$&iavdd_ua\"
echo \"idvdd_ua = \$&idvdd_ua\""

if {[catch {
    set found [core::settled_outputs $env(SIGNOFF_DIR) active ".include $env(SIGNOFF_HEADER)" \
        $env(SIGNOFF_NETLIST) {word 64} $core::length "" $supplies {iavdd_ua idvdd_ua}]
} message]} {
    puts stderr "active.tcl: $message"
    exit 1
}

puts [format "iavdd_ua = %.4g" [dict get $found iavdd_ua]]
puts [format "idvdd_ua = %.4g" [dict get $found idvdd_ua]]
