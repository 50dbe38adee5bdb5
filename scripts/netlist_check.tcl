#!/usr/bin/env tclsh
# ============================================================================
# netlist_check.tcl    Parse of the whole core netlist at typical
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

set folder [file join $root build netlist]
file mkdir $folder
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

set includes ""
foreach cell [lsort [glob [file join $root cells etamir_*.spice]]] {
    append includes ".include $cell\n"
}

set deck [subst -nocommands {* Etamir core netlist check
.lib $kit tt
.param vdd=1.8 dvdd=1.8
${includes}.param vo=0.5 vo0=0.5 rload0=100 tclk=0 nclk=0 width=24n word=64 half=1
+ ramp=1 tramp=1n
.include $root/benches/fixture.spice
VPD PDNS 0 {dvdd}
VST STBS 0 0
.control
op
let devices = 1
echo "netlist_ok = \$&devices"
.endc
.end}]

if {[catch {spice::run $folder check $deck {netlist_ok}} message]} {
    puts stderr "netlist_check.tcl: $message"
    exit 1
}
puts "netlist check: the core parses and solves at typical"
