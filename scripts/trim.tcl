# ============================================================================
# trim.tcl    Trim search deck on the core's own comparator
# ============================================================================

namespace eval trim {}

# Search schedule: first strobe after the core has woken from the no-clock
# operating point, then one strobe per bit
set trim::schedule {start 14e-6 period 7e-6 settle 0.3e-6 hold 7e-6 window 2e-6}

# Writes the control block that runs the search inside one transient. The
# deck has code sources VC0 to VC(bits-1) and a half-unit source VHF, all
# starting at 0, and a strobe pulse train: first at start, then every
# period. After each strobe the run stops at settle past the strobe, reads
# COMP and, if it is above dvdd/2 (output above target), clears the bit
# just tried; then it sets the next bit and resumes. After the last
# decision the output is held for hold, then the half unit goes in and is
# held for hold again. Prints code, then the final output with the half
# unit out and in (iout_out_ua, iout_ua), each averaged over the last
# window of its hold.
proc trim::control {bits dvdd start period settle hold window} {
    foreach {name value} [list bits $bits dvdd $dvdd start $start period $period \
            settle $settle hold $hold window $window] {
        if {![string is double -strict $value] || $value <= 0} {
            error "search setting $name '$value' is not a positive number"
        }
    }
    set half [expr {0.5 * $dvdd}]
    set top [expr {$bits - 1}]
    set last [expr {$start + $top * $period + $settle}]
    set outEnd [expr {$last + $hold}]
    set inEnd [expr {$outEnd + $hold}]
    set text "save v(COMP) i(VO0)\n"
    append text "alter VC$top dc = $dvdd\n"
    append text "let code = [expr {1 << $top}]\n"
    append text "stop when time > [expr {$start + $settle}]\n"
    append text "tran 1n $inEnd 0 1n\n"
    for {set bit $top} {$bit >= 0} {incr bit -1} {
        set step [expr {$top - $bit}]
        append text "let points = length(time)\n"
        append text "let decision = v(COMP)\[points - 1\]\n"
        append text "if decision > $half\n"
        append text "  alter VC$bit dc = 0\n"
        append text "  let code = code - [expr {1 << $bit}]\n"
        append text "end\n"
        if {$bit > 0} {
            set next [expr {$bit - 1}]
            append text "alter VC$next dc = $dvdd\n"
            append text "let code = code + [expr {1 << $next}]\n"
            append text "delete all\n"
            append text "stop when time > [expr {$start + ($step + 1) * $period + $settle}]\n"
        } else {
            append text "delete all\n"
            append text "stop when time > $outEnd\n"
        }
        append text "resume\n"
    }
    append text "alter VHF dc = $dvdd\n"
    append text "delete all\n"
    append text "resume\n"
    append text "meas tran held_out avg i(VO0) from=[expr {$outEnd - $window}] to=$outEnd\n"
    append text "meas tran held_in avg i(VO0) from=[expr {$inEnd - $window}] to=$inEnd\n"
    append text "let iout_out_ua = 1e6 * held_out\n"
    append text "let iout_ua = 1e6 * held_in\n"
    append text "echo \"code = \$&code\"\n"
    append text "echo \"iout_out_ua = \$&iout_out_ua\"\n"
    append text "echo \"iout_ua = \$&iout_ua\"\n"
    return $text
}

# The whole trim run: IOUT0 into the 50 kOhm trim resistor with 2 pF of
# pin, the other outputs into 0.5 V, every code bit and the half unit out
# at the start. includes are the lines that bring in models and cells.
proc trim::deck {includes fixture bits dvdd} {
    dict with ::trim::schedule {}
    set control [trim::control $bits $dvdd $start $period $settle $hold $window]
    # A StrongARM decides within 20 ns of the strobe and misreads a 0.4 mV
    # input when the step is 1 ns, so a dummy source puts breakpoints every
    # 0.1 ns over each decision.
    set corners ""
    for {set strobe 0} {$strobe < $bits} {incr strobe} {
        set begin [expr {$start + $strobe * $period}]
        for {set point 0} {$point <= 250} {incr point} {
            if {$point % 8 == 0} {
                append corners "\n+"
            }
            append corners [format " %.5e %d" [expr {$begin + $point * 0.1e-9}] [expr {$point % 2}]]
        }
    }
    return "* trim search on the core's own comparator
$includes
.param vo=0.5 vo0=0 rload0=50k tclk=0 nclk=0 width=24n word=0 half=0
+ ramp=1 tramp=1n
.include $fixture
CPIN0 IOUT0 0 2p
VPD PDNS 0 $dvdd
VST STBS 0 pulse(0 $dvdd $start 1n 1n 48n $period $bits)
VBP BP 0 pwl(0 0$corners)
RBP BP 0 1meg
.control
$control.endc
.end"
}
