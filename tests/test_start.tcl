# ============================================================================
# test_start.tcl    Two-run start-up bench on a stub core
# ============================================================================

source [file join [file dirname [info script]] .. benches start.tcl]

set workDir [file join [pwd] build tests start]
file delete -force $workDir
file mkdir $workDir

# ----------------------------------------------------------------------------
# Whole bench on a stub core
# ----------------------------------------------------------------------------
# X follows the clock's mean through 100 kOhm and 10 pF, 0.1 V once the
# clock runs, with a 1 us time constant. Z charges at 0.1 V/us only while
# AVDD ramps between 0.1 and 1.7 V, to about 0.889 V, and holds. A clocked
# run that lost the handover state would start Z at 0 V and read output 1
# about 0.89 uA low, and in ramp it would start X at 0 V and end a
# microsecond later.
set stubCore [file join $workDir stub_core.spice]
write_file $stubCore {.subckt etamir_core AVDD DVDD VSS VREF CLK PD_N STROBE HALF
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 COMP IOUT0 IOUT1 IOUT2 IOUT3
BPUMP VSS X I = 2u * V(CLK) / 1.8
CX X VSS 10p
RX X VSS 100k
BHOLD VSS Z I = V(AVDD) > 0.1 && V(AVDD) < 1.7 ? 100n : 0
CZ Z VSS 1p
RZ Z VSS 1T
BI0 AVDD IOUT0 I = 100u * V(X) + 10n
BI1 AVDD IOUT1 I = 101u * V(X) + 20n + 1u * V(Z)
BI2 AVDD IOUT2 I = 102u * V(X) + 30n
BI3 AVDD IOUT3 I = 103u * V(X) + 40n
BCOMP COMP VSS V = 0
.ends etamir_core
}
set hold [expr {0.1 * (1.7 - 0.1) / 1.8 * 10}]

# X's microsecond means from 5 to 6 us and 6 to 7 us after the clock start
# differ by 0.27%, where those a microsecond earlier differ by 0.74%, so
# the run ends at 32 us.
check "late clock: idle and settled outputs of the stub core" {
    set result [start::run late $workDir ".param vdd=1.8 dvdd=1.8" $stubCore]
    foreach value [dict get $result idle] expected [list 0.01 [expr {0.02 + $hold}] 0.03 0.04] {
        expect_near $value $expected 2e-3
    }
    set settled [start::settled_figures late [dict get $result clocked]]
    expect_equal [dict get $settled end_us] 32
    set level [expr {0.1 * (1 - (exp(-6) - exp(-7)))}]
    set expected [list [expr {100 * $level + 0.01}] [expr {101 * $level + 0.02 + $hold}] \
        [expr {102 * $level + 0.03}] [expr {103 * $level + 0.04}]]
    foreach value [dict get $settled outputs] want $expected {
        expect_near $value $want 5e-3
    }
}

# With the clock on from the start, X has settled by the ramp's end
check "ramp: settled outputs of the stub core at the first checkpoint" {
    set result [start::run ramp $workDir ".param vdd=1.8 dvdd=1.8" $stubCore]
    expect_equal [dict get $result idle] {}
    set settled [start::settled_figures ramp [dict get $result clocked]]
    expect_equal [dict get $settled end_us] 16
    set expected [list 10.01 [expr {10.12 + $hold}] 10.23 10.34]
    foreach value [dict get $settled outputs] want $expected {
        expect_near $value $want 5e-3
    }
}

# ----------------------------------------------------------------------------
# Handover state
# ----------------------------------------------------------------------------
set stateText {* Intermediate Transient Solution
* Circuit: * start-up late, supply ramp
* Recorded at simulation time: 2.5e-05
.ic v(avdd) = 1.8
.ic v(xdut.a) = 0.412345
.ic v(xdut.xcg.n1) = -1.5e-07
.ic v(iout0) = 0.5
}

check "the core's nodes become .ic lines" {
    expect_equal [start::initial_conditions $stateText 25] \
        ".ic v(xdut.a)=0.412345\n.ic v(xdut.xcg.n1)=-1.5e-07"
}

check "a state from another time, garbled or without the core fails" {
    expect_error "*not recorded at 10 us*" {start::initial_conditions $stateText 10}
    expect_error "*not recorded at 25 us*" {
        start::initial_conditions [string map {2.5e-05 2.4e-05} $stateText] 25
    }
    expect_error "*not recorded at 25 us*" {
        start::initial_conditions [string map {"* Recorded at simulation time: 2.5e-05\n" ""} $stateText] 25
    }
    expect_error "*xdut.a reads 'nan'*" {
        start::initial_conditions [string map {0.412345 nan} $stateText] 25
    }
    expect_error "*xdut.a reads '0.4.1'*" {
        start::initial_conditions [string map {0.412345 0.4.1} $stateText] 25
    }
    expect_error "*no node under xdut.*" {
        start::initial_conditions "* Recorded at simulation time: 2.5e-05\n.ic v(avdd) = 1.8" 25
    }
    expect_error "*not recorded*" {start::initial_conditions "" 25}
}

# ----------------------------------------------------------------------------
# Settled figures
# ----------------------------------------------------------------------------
proc start_figures {end early late} {
    set found [dict create start_end_us $end]
    foreach out {0 1 2 3} before $early after $late {
        dict set found early${out}_ua $before
        dict set found late${out}_ua $after
    }
    return $found
}

check "the last microsecond of each output, within 0.5% of the one before" {
    set settled [start::settled_figures late [start_figures 33 \
        {10.0 9.0 11.0 -8.0} {10.049 9.044 10.946 -8.039}]]
    expect_equal [dict get $settled end_us] 33
    foreach value [dict get $settled outputs] expected {10.049 9.044 10.946 -8.039} {
        expect_near $value $expected 1e-9
    }
    expect_equal [dict get [start::settled_figures ramp [start_figures 16 \
        {10 10 10 10} {10 10 10 10}]] end_us] 16
}

check "an unsettled output, a zero and an end outside the checkpoints fail" {
    expect_error "*output 2 unsettled at 40 us*" {
        start::settled_figures late [start_figures 40 {10 10 10 10} {10 10 10.06 10}]
    }
    expect_error "*output 0 unsettled*" {
        start::settled_figures late [start_figures 40 {9.95 10 10 10} {10.0 10 10 10}]
    }
    expect_error "*output 3 unsettled*" {
        start::settled_figures late [start_figures 40 {10 10 10 0} {10 10 10 0}]
    }
    foreach end {30 61 40.5 -40 {}} {
        expect_error "*ended at '$end' us*" {
            start::settled_figures late [start_figures $end {10 10 10 10} {10 10 10 10}]
        }
    }
    foreach end {15 41} {
        expect_error "*ended at '$end' us*" {
            start::settled_figures ramp [start_figures $end {10 10 10 10} {10 10 10 10}]
        }
    }
}

check "a missing or garbled mean and an unknown case fail" {
    expect_error "*output 1: late mean reads 'nan'*" {
        start::settled_figures late [start_figures 40 {10 10 10 10} {10 nan 10 10}]
    }
    expect_error "*output 0: early mean reads '1.0.0'*" {
        start::settled_figures late [start_figures 40 {1.0.0 10 10 10} {10 10 10 10}]
    }
    expect_error "*late3_ua*" {
        start::settled_figures late [dict remove [start_figures 40 {10 10 10 10} {10 10 10 10}] late3_ua]
    }
    expect_error "*idle mean reads 'inf'*" {
        start::idle_figures {idle0_ua 0.01 idle1_ua 0.01 idle2_ua inf idle3_ua 0.01}
    }
    expect_error "*no start-up case 'early'*" {start::case early}
}

# ----------------------------------------------------------------------------
# Deck timing
# ----------------------------------------------------------------------------
proc expect_lines {text lines} {
    set have [split $text "\n"]
    foreach line $lines {
        if {$line ni $have} {
            error "deck lacks '$line'"
        }
    }
}

check "late: the clocked run's windows lie on the whole run's microseconds" {
    set deck [start::clocked_deck late "" core.spice ""]
    expect_lines $deck {
        "VELAPSED ELAPSED 0 pwl(0 25 1m 1025)"
        "tran 0.25n 35u 0 0.25n"
        "let next = 31"
        "let last = 60"
        "  let early_from = (next - 27) * 1e-6"
        "  let late_from = (next - 26) * 1e-6"
        "  let late_to = (next - 25) * 1e-6"
        "  meas tran late2 avg i(VO2) from=$&late_from to=$&late_to"
    }
    if {![regexp -line {^\.param .*\mtclk=0 .*\mramp=1 } $deck]} {
        error "clocked deck does not start the clock at once with the supplies up"
    }
    set deck [start::ramp_deck late "" core.spice]
    expect_lines $deck {
        "tran 2n 25u 0 2n"
        "meas tran idle3 avg i(VO3) from=20u to=25u"
        "wrnodev start_late.ic"
    }
    if {![regexp -line {^\.param .*\mtclk=25u .*\mramp=0 tramp=10u$} $deck]} {
        error "ramp deck does not hold the clock off to 25 us"
    }
}

check "ramp: the clock runs through the ramp and on from the handover" {
    set deck [start::clocked_deck ramp "" core.spice ""]
    expect_lines $deck {
        "VELAPSED ELAPSED 0 pwl(0 10 1m 1010)"
        "tran 0.25n 30u 0 0.25n"
        "let next = 16"
        "let last = 40"
        "  let early_from = (next - 12) * 1e-6"
        "  let late_to = (next - 10) * 1e-6"
    }
    set deck [start::ramp_deck ramp "" core.spice]
    expect_lines $deck {"tran 1n 10u 0 1n" "wrnodev start_ramp.ic"}
    if {[string match *idle* $deck]} {
        error "ramp deck measures idle outputs"
    }
    if {![regexp -line {^\.param .*\mtclk=0u } $deck]} {
        error "ramp deck does not start the clock at once"
    }
}

check "a handover off the clock's period fails" {
    set saved $start::cases
    dict set start::cases odd {clock 0 handover 10.01 first 16 last 40 step 1n}
    set status [catch {start::clocked_deck odd "" core.spice ""} message]
    set start::cases $saved
    if {!$status || ![string match "*no whole clock period*" $message]} {
        error "odd handover gave '$message'"
    }
}
