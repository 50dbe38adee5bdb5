#!/usr/bin/env tclsh
# ============================================================================
# drift.tcl    Output drift with the code held
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

# The search on transistors is not wired into this bench yet, so the code
# is held at mid-scale; the reference point is 27 C, 1.8 V and 0.5 V.
set code 64
set settle 14e-6

spice::require drift.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_DVDD}
set folder $env(SIGNOFF_DIR)

# Output 0 with the core at a given temperature, AVDD and output voltage.
# The lines after the header replace its temperature and AVDD.
proc output_at {temp avdd vout} {
    global root settle env code folder
    set window [expr {$settle - 2e-6}]
    set name [string map {- m . p} "run_${temp}_${avdd}_${vout}"]
    set deck [subst -nocommands {* output 0 at $temp C, AVDD $avdd V, output $vout V
.include $env(SIGNOFF_HEADER)
.temp $temp
.param vdd=$avdd
.include $env(SIGNOFF_NETLIST)
.include $root/cells/etamir_core.spice
.param vo=$vout vo0=$vout rload0=100 tclk=0 nclk=0 width=24n word=$code half=1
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
    return [dict get [spice::run $folder $name $deck {iout_ua}] iout_ua]
}

if {[catch {
    set reference [output_at 27 1.8 0.5]
    set drifts {}
    foreach temp {-40 105} {
        foreach avdd {1.62 1.98} {
            foreach vout {0.2 1.0} {
                set value [output_at $temp $avdd $vout]
                lappend drifts [expr {100.0 * ($value - $reference) / $reference}]
                puts stderr [format "%4d C %.2f V %.1f V: %.4f uA" $temp $avdd $vout $value]
            }
        }
    }
    set box [list $reference [output_at -40 1.8 0.5] [output_at 105 1.8 0.5]]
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
