#!/usr/bin/env tclsh
# ============================================================================
# trim.tcl    Trim search on the core's own comparator
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts sar.tcl]
source [file join $root scripts spice.tcl]

set settle 8e-6
set bits 7
set nominal 10e-6

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "trim.tcl: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# A trial: IOUT0 into the 50 kOhm trim resistor with 2 pF of pin, half unit
# out, one strobe once the loop has settled
proc trial_deck {code} {
    global root settle env
    set strobe $settle
    set sample [expr {$settle + 150e-9}]
    set window [expr {$settle - 2e-6}]
    return [subst -nocommands {* trim trial at code $code
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/cells/etamir_core.spice
.param vo=0.5 vo0=0 rload0=50k tclk=0 nclk=0 width=24n word=$code half=0
+ ramp=1 tramp=1n
.include $root/benches/fixture.spice
CPIN0 IOUT0 0 2p
VPD PDNS 0 {dvdd}
VST STBS 0 pulse(0 {dvdd} $strobe 1n 1n 48n 1 1)
.control
save v(COMP) v(IOUT0)
tran 1n $sample 0 1n
meas tran decision find v(COMP) at=$sample
meas tran pin avg v(IOUT0) from=$window to=$settle
echo "comp_v = \$&decision"
echo "pin_v = \$&pin"
.endc
.end}]
}

# The trimmed part: half unit in, outputs into 0.5 V
proc final_deck {code} {
    global root settle env
    set window [expr {$settle - 2e-6}]
    return [subst -nocommands {* trimmed output at code $code
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/cells/etamir_core.spice
.param vo=0.5 vo0=0.5 rload0=100 tclk=0 nclk=0 width=24n word=$code half=1
+ ramp=1 tramp=1n
.include $root/benches/fixture.spice
VPD PDNS 0 {dvdd}
VST STBS 0 0
.control
save i(VO0)
tran 1n $settle 0 1n
meas tran iavg avg i(VO0) from=$window to=$settle
let iout_ua = 1e6 * iavg
echo "iout_ua = \$&iout_ua"
.endc
.end}]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
proc compare {code} {
    global folder env
    set found [spice::run $folder trial_$code [trial_deck $code] {comp_v pin_v}]
    set above [expr {[dict get $found comp_v] > 0.5 * $env(SIGNOFF_DVDD)}]
    puts stderr [format "code %3d: IOUT0 pin %.4f V, comparator %s" $code \
        [dict get $found pin_v] [expr {$above ? "above" : "below"}]]
    return $above
}

if {[catch {
    set code [sar::search compare $bits]
    set here [dict get [spice::run $folder final_$code [final_deck $code] {iout_ua}] iout_ua]
    set next [expr {min($code + 1, (1 << $bits) - 1)}]
    set above [dict get [spice::run $folder final_$next [final_deck $next] {iout_ua}] iout_ua]
} message]} {
    puts stderr "trim.tcl: $message"
    exit 1
}

puts "code = $code"
puts [format "iout_ua = %.5g" $here]
puts [format "iout_error_pct = %.4g" [expr {100.0 * ($here * 1e-6 - $nominal) / $nominal}]]
puts [format "step_pct = %.4g" [expr {100.0 * ($above - $here) / $here}]]
