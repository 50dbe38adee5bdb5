# ============================================================================
# trim.tcl    Trim search deck on the core's own comparator
# ============================================================================

namespace eval trim {}

# Search schedule. The run starts settled at code 64 with the half unit
# out, so the first strobe comes early. Each later wait follows the size of
# the step before it (32 LSB down to 1 LSB) at a loop time constant of about
# 1.4 us. After the search three holds give the trimmed output, the output
# one code further and that code with the half unit out again.
set trim::schedule {
    start  4e-6
    waits  {7e-6 6e-6 5e-6 4.5e-6 3.5e-6 3e-6}
    settle 0.3e-6
    hold   4e-6
    window 1e-6
}

# Strobe times, first at start and then after each wait
proc trim::strobes {start waits} {
    set times [list $start]
    set time $start
    foreach wait $waits {
        set time [expr {$time + $wait}]
        lappend times $time
    }
    return $times
}

# Control block that runs the whole search inside one transient. The deck's
# code sources VC0 to VC6 start at code 64 and the half-unit source VHF at
# 0. The run stops settle after each strobe, reads COMP and clears the bit
# just tried when it is above dvdd/2 (output above target), sets the next
# bit and resumes. Then the half unit goes in (hold 1, the trimmed output),
# the code moves one step (up, or down from 127) for hold 2, and the half
# unit goes out for hold 3. Each figure is the mean of the last window of
# its hold.
proc trim::control {dvdd start waits settle hold window} {
    foreach {name value} [list dvdd $dvdd start $start settle $settle hold $hold \
            window $window {*}[concat {*}[lmap wait $waits {list wait $wait}]]] {
        if {![string is double -strict $value] || $value <= 0} {
            error "search setting $name '$value' is not a positive number"
        }
    }
    if {[llength $waits] != 6} {
        error "search needs six waits, one for each bit after the first, not [llength $waits]"
    }
    set half [expr {0.5 * $dvdd}]
    set strobes [trim::strobes $start $waits]
    set searchEnd [expr {[lindex $strobes end] + $settle}]
    set ends [list [expr {$searchEnd + $hold}] [expr {$searchEnd + 2 * $hold}] \
        [expr {$searchEnd + 3 * $hold}]]

    set text "save v(COMP) i(VO0)\n"
    append text "let code = 64\n"
    append text "stop when time > [expr {$start + $settle}]\n"
    append text "option klu\n"
    append text "tran 0.25n [lindex $ends end] 0 0.25n\n"
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        append text "let points = length(time)\n"
        append text "let decision = v(COMP)\[points - 1\]\n"
        append text "if decision > $half\n"
        append text "  alter VC$bit dc = 0\n"
        append text "  let code = code - [expr {1 << $bit}]\n"
        append text "end\n"
        append text "delete all\n"
        if {$bit > 0} {
            set next [expr {$bit - 1}]
            append text "alter VC$next dc = $dvdd\n"
            append text "let code = code + [expr {1 << $next}]\n"
            append text "stop when time > [expr {[lindex $strobes [expr {7 - $bit}]] + $settle}]\n"
        } else {
            append text "alter VHF dc = $dvdd\n"
            append text "stop when time > [lindex $ends 0]\n"
        }
        append text "resume\n"
    }

    # one step further, as the search's own bits
    append text "let trimmed = code\n"
    append text "let moved = code + 1\n"
    append text "if code > 126\n  let moved = code - 1\nend\n"
    for {set bit 0} {$bit < 7} {incr bit} {
        append text "let level = $dvdd * (floor(moved / [expr {1 << $bit}]) - 2 * floor(moved / [expr {2 << $bit}]))\n"
        append text "alter VC$bit dc = \$&level\n"
    }
    append text "delete all\n"
    append text "stop when time > [lindex $ends 1]\n"
    append text "resume\n"
    append text "alter VHF dc = 0\n"
    append text "delete all\n"
    append text "resume\n"

    set names {held_trimmed held_moved held_out}
    foreach name $names end $ends {
        append text "meas tran $name avg i(VO0) from=[expr {$end - $window}] to=$end\n"
    }
    append text "let iout_ua = 1e6 * held_trimmed\n"
    append text "let iout_moved_ua = 1e6 * held_moved\n"
    append text "let iout_moved_out_ua = 1e6 * held_out\n"
    foreach name {trimmed moved iout_ua iout_moved_ua iout_moved_out_ua} {
        append text "echo \"$name = \$&$name\"\n"
    }
    return $text
}

# The whole trim run: IOUT0 into the 50 kOhm trim resistor with 2 pF of
# pin, the other outputs into 0.5 V, code 64 and the half unit out at the
# start. includes brings in models and cells, initial holds any .ic lines.
proc trim::deck {includes fixture dvdd {initial ""}} {
    dict with ::trim::schedule {}
    set control [trim::control $dvdd $start $waits $settle $hold $window]
    set strobes [trim::strobes $start $waits]

    # strobe pulses of 48 ns with 1 ns edges
    set points "0 0"
    foreach time $strobes {
        append points [format " %.6e 0 %.6e %s %.6e %s %.6e 0" $time \
            [expr {$time + 1e-9}] $dvdd [expr {$time + 49e-9}] $dvdd [expr {$time + 50e-9}]]
    }

    # A StrongARM decides within 20 ns of the strobe and misreads a 0.4 mV
    # input when the step is 1 ns, so a dummy source puts breakpoints every
    # 0.1 ns over each decision.
    set corners ""
    foreach begin $strobes {
        for {set point 0} {$point <= 250} {incr point} {
            if {$point % 8 == 0} {
                append corners "\n+"
            }
            append corners [format " %.5e %d" [expr {$begin + $point * 0.1e-9}] [expr {$point % 2}]]
        }
    }
    return "* trim search on the core's own comparator
$includes
.param vo=0.5 vo0=0 rload0=50k tclk=0 nclk=0 width=24n word=64 half=0
+ ramp=1 tramp=1n
.include $fixture
$initial
CPIN0 IOUT0 0 2p
VPD PDNS 0 $dvdd
VST STBS 0 pwl($points)
VBP BP 0 pwl(0 0$corners)
RBP BP 0 1meg
.control
$control.endc
.end"
}

# Figures of a finished search: the trimmed output's error against nominal
# (in uA),
# the LSB step at the trimmed code in % and the half unit's effect in LSB.
# found holds trimmed, moved, iout_ua, iout_moved_ua and iout_moved_out_ua.
proc trim::figures {found nominal} {
    dict with found {}
    foreach name {trimmed moved iout_ua iout_moved_ua iout_moved_out_ua} {
        if {![string is double -strict [set $name]]} {
            error "search figure $name reads '[set $name]'"
        }
    }
    if {$iout_ua <= 0 || $iout_moved_ua <= 0} {
        error "trimmed output of $iout_ua uA is not a sourced current"
    }
    set direction [expr {$moved - $trimmed}]
    if {abs($direction) != 1} {
        error "second hold is at code $moved, not next to $trimmed"
    }
    set step [expr {$direction * ($iout_moved_ua - $iout_ua)}]
    set lower [expr {$direction > 0 ? $iout_ua : $iout_moved_ua}]
    return [list \
        code           [expr {round($trimmed)}] \
        iout_ua        $iout_ua \
        iout_error_pct [expr {100.0 * ($iout_ua - $nominal) / $nominal}] \
        step_pct       [expr {100.0 * $step / $lower}] \
        half_lsb       [expr {($iout_moved_ua - $iout_moved_out_ua) / $step}]]
}
