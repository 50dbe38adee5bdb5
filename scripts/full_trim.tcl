#!/usr/bin/env tclsh
# ============================================================================
# full_trim.tcl    Trim search in Icarus on the transistor core
# ============================================================================

namespace eval full_trim {}

set full_trim::root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core} {
    source [file join $full_trim::root scripts $script.tcl]
}

set full_trim::corner tt
set full_trim::target_ua 10.0
set full_trim::limit_pct 1.0

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# The logic's own PD_N is low for the first 20 ns, and TRIM_START rises at
# 100 ns, between the first two CLK edges. TRIM_DONE then rises near
# 205.2 us, and the run ends 214 us in.
set full_trim::reset_end 20n
set full_trim::start_time 100n
set full_trim::length 214e-6

# The last two whole microseconds must start at least this long after
# TRIM_DONE, so that the loop has left the last code change behind
set full_trim::settle 4e-6

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The fixture with the code, half-unit and strobe pins left to the logic
proc full_trim::fixture {settings} {
    set text [core::fixture $settings]
    foreach name {VC0 VC1 VC2 VC3 VC4 VC5 VC6 VHF} {
        set text [loop::replace_element $text $name "* $name driven by the logic"]
    }
    return $text
}

# The logic between bridges at DVDD levels. Its inputs are read at half
# DVDD, and its outputs drive with 1 ns edges. Digital nodes take names of
# their own, because ngspice names are not case sensitive, and in a trial
# deck a digital node that shared an analog node's name read unknown.
proc full_trim::logic_lines {image} {
    set outputs {dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dstrobe ddone}
    return [join [list \
        "VLPD LPDN 0 pwl(0 0 $full_trim::reset_end 0 [full_trim::later $full_trim::reset_end] {dvdd})" \
        "VLST LSTART 0 pwl(0 0 $full_trim::start_time 0 [full_trim::later $full_trim::start_time] {dvdd})" \
        "ALIN \[CLK LPDN LSTART COMP\] \[dclk dpdn dstart dcomp\] logic_in" \
        ".model logic_in adc_bridge in_low={0.5 * dvdd} in_high={0.5 * dvdd}" \
        "ALOGIC \[dclk dpdn dstart dcomp\] \[$outputs\] logic" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\]" \
        "ALOUT \[$outputs\] \[C6 C5 C4 C3 C2 C1 C0 HALF STBS DONE\] logic_out" \
        ".model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n"] "\n"]
}

# A time given with an n suffix, 1 ns later
proc full_trim::later {time} {
    if {![regexp {^([0-9.]+)n$} $time -> value]} {
        error "time '$time' is not given in ns"
    }
    return "[expr {$value + 1}]n"
}

# The run and its measures: DVDD, the rise of TRIM_DONE, each strobe with
# the mean of IOUT0 over the microsecond before it, the pins at the end
# and the means of every output over the last two microseconds. With any
# XSPICE device in the circuit ngspice lowers trtol from 7 to 1, which in
# a microsecond of the core at tt took 48% more time points and six times
# the rejected ones. xtrtol sets it back to 7, the value of every other
# clocked run.
proc full_trim::control {length step} {
    set end [format %.6g $length]
    set first [format %.6g [expr {$length - 2e-6}]]
    set middle [format %.6g [expr {$length - 1e-6}]]
    set pins {C0 C1 C2 C3 C4 C5 C6 HALF}
    set lines [list \
        "save i(VO0) i(VO1) i(VO2) i(VO3) v(DVDD) v(DONE) v(STB) [lmap pin $pins {string cat v( $pin )}]" \
        "option klu" \
        "set xtrtol=7" \
        "set numdgt=10" \
        "tran $step $end 0 $step" \
        "meas tran supply find v(DVDD) at=$end" \
        "let level = 0.5 * supply" \
        "meas tran done_time when v(DONE)=\$&level rise=1" \
        "let done_us = 1e6 * done_time" \
        "print done_us"]
    for {set strobe 1} {$strobe <= 7} {incr strobe} {
        lappend lines \
            "meas tran strobe$strobe when v(STB)=\$&level rise=$strobe" \
            "let before$strobe = strobe$strobe - 1u" \
            "meas tran decision$strobe avg i(VO0) from=\$&before$strobe to=\$&strobe$strobe" \
            "let strobe${strobe}_us = 1e6 * strobe$strobe" \
            "let decision${strobe}_ua = 1e6 * decision$strobe" \
            "print strobe${strobe}_us decision${strobe}_ua"
    }
    foreach pin $pins {
        set name [string tolower $pin]
        lappend lines \
            "meas tran pin_$name find v($pin) at=$end" \
            "let pin_${name}_dvdd = pin_$name / supply" \
            "print pin_${name}_dvdd"
    }
    for {set out 0} {$out < 4} {incr out} {
        lappend lines \
            "meas tran early$out avg i(VO$out) from=$first to=$middle" \
            "meas tran late$out avg i(VO$out) from=$middle to=$end" \
            "let early${out}_ua = 1e6 * early$out" \
            "let late${out}_ua = 1e6 * late$out" \
            "print early${out}_ua late${out}_ua"
    }
    return [join $lines "\n"]
}

# The whole deck. includes brings in the models and cells, core is the
# file holding etamir_core, initial the .ic lines of the clocked start.
proc full_trim::deck {includes core settings initial image length step} {
    return "* full trim, search logic in Icarus on the core
$includes
.include $core
[core::parameters $settings]
[full_trim::fixture $settings]
VPD PDNS 0 {dvdd}
CPIN0 IOUT0 0 2p
[full_trim::logic_lines $image]
$initial
.control
[full_trim::control $length $step]
.endc
.end"
}

# Icarus image of the logic with its pin wrapper, in the run folder
proc full_trim::compile {folder} {
    set image etamir_trim_pins.vvp
    set sources [list [file join $full_trim::root benches full_trim_pins.sv] \
        [file join $full_trim::root rtl etamir_trim.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $folder $image] {*}$sources} message]} {
        error "iverilog failed on the trim logic: $message"
    }
    return $image
}

# ----------------------------------------------------------------------------
# Figures of the run
# ----------------------------------------------------------------------------
# Decisions printed by the logic, as a list of bit and comp pairs. Exactly
# seven, bits 6 down to 0, with comp 0 or 1.
proc full_trim::decisions {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^decision\M} $line]} {
            if {![regexp {^decision bit ([0-9]+) comp ([01]) at ([0-9]+) ns\s*$} $line -> bit comp]} {
                error "unreadable decision line '$line'"
            }
            lappend found $bit $comp
        }
    }
    if {[llength $found] != 14} {
        error "the logic made [expr {[llength $found] / 2}] decisions, not 7"
    }
    foreach {bit comp} $found expected {6 5 4 3 2 1 0} {
        if {$bit != $expected} {
            error "decision [expr {7 - $expected}] is on bit $bit, not bit $expected"
        }
    }
    return $found
}

# The code that the decisions leave: each bit is kept where COMP read low
proc full_trim::decided_code {decisions} {
    set code 0
    foreach {bit comp} $decisions {
        if {!$comp} {
            set code [expr {$code | (1 << $bit)}]
        }
    }
    return $code
}

# Whether a value is a plain number. Tcl takes nan and inf as doubles.
proc full_trim::number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

# The code and half unit at the pins, from their levels as fractions of
# DVDD (c0 to c6, half). A level between 10% and 90% fails.
proc full_trim::pin_code {levels} {
    set code 0
    set half ""
    foreach pin {c0 c1 c2 c3 c4 c5 c6 half} weight {1 2 4 8 16 32 64 0} {
        if {![dict exists $levels $pin]} {
            error "pin $pin was not measured"
        }
        set level [dict get $levels $pin]
        if {![full_trim::number $level] || ($level > 0.1 && $level < 0.9)} {
            error "pin $pin reads '$level' of DVDD"
        }
        set high [expr {$level >= 0.9}]
        if {$pin eq "half"} {
            set half $high
        } elseif {$high} {
            incr code $weight
        }
    }
    return [list $code $half]
}

# The searched code and the settled outputs from the run's log. The logic
# must have printed seven decisions and its end, the pins must hold the
# code that the decisions leave with the half unit in, and the last two
# microseconds must start at least settle after TRIM_DONE.
proc full_trim::figures {text length} {
    set decisions [full_trim::decisions $text]
    set code [full_trim::decided_code $decisions]
    if {![regexp -line {^search done code ([0-9]+) half ([01]) at ([0-9]+) ns\s*$} $text -> logged half]} {
        error "the logic never reported the end of its search"
    }
    if {$logged != $code || $half != 1} {
        error "the logic ended at code $logged, half $half, after decisions giving code $code"
    }

    set names {done_us}
    for {set strobe 1} {$strobe <= 7} {incr strobe} {
        lappend names strobe${strobe}_us decision${strobe}_ua
    }
    foreach pin {c0 c1 c2 c3 c4 c5 c6 half} {
        lappend names pin_${pin}_dvdd
    }
    for {set out 0} {$out < 4} {incr out} {
        lappend names early${out}_ua late${out}_ua
    }
    set found [spice::figures $text $names]

    set levels [dict create]
    foreach pin {c0 c1 c2 c3 c4 c5 c6 half} {
        dict set levels $pin [dict get $found pin_${pin}_dvdd]
    }
    lassign [full_trim::pin_code $levels] pins pinHalf
    if {$pins != $code || $pinHalf != 1} {
        error "the pins hold code $pins, half $pinHalf, at the end, not code $code with the half unit in"
    }

    set done [dict get $found done_us]
    set from [expr {($length - 2e-6) * 1e6}]
    if {$done + $full_trim::settle * 1e6 > $from + 1e-6} {
        error "TRIM_DONE rose at $done us, too late for the means from $from us"
    }

    set outputs {}
    for {set out 0} {$out < 4} {incr out} {
        lappend outputs [core::settled full_trim "output $out" \
            [dict get $found early${out}_ua] [dict get $found late${out}_ua]]
    }
    set strobes {}
    foreach {bit comp} $decisions strobe {1 2 3 4 5 6 7} {
        lappend strobes [list $bit $comp [dict get $found strobe${strobe}_us] \
            [dict get $found decision${strobe}_ua]]
    }
    return [dict create code $code done_us $done outputs $outputs strobes $strobes]
}

# Error of an output against the target, in percent
proc full_trim::error_pct {iout} {
    if {![full_trim::number $iout] || $iout <= 0} {
        error "output reads '$iout' uA"
    }
    return [expr {100.0 * ($iout - $full_trim::target_ua) / $full_trim::target_ua}]
}

# A search passes when it ends inside the trim range and output 0 lies
# within the limit of 10 uA
proc full_trim::verdict {code error} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "code '$code' is not a 7-bit code"
    }
    if {![full_trim::number $error]} {
        error "error reads '$error'"
    }
    if {$code == 0 || $code == 127 || abs($error) > $full_trim::limit_pct} {
        return fail
    }
    return pass
}

# ----------------------------------------------------------------------------
# Model code and CPU time
# ----------------------------------------------------------------------------
# The code that the trim bench's search on the fitted model picks, from
# the bench's own log
proc full_trim::model_code {text} {
    set code [dict get [spice::figures $text {code}] code]
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "the trim bench picked code '$code'"
    }
    return $code
}

# CPU seconds of this process and the children it has waited for, from
# the text of /proc/self/stat. The fields after the command name are
# counted from the state, so utime, stime, cutime and cstime are the 12th
# to 15th.
proc full_trim::cpu_seconds {text ticks} {
    set last [string last ")" $text]
    if {$last < 0} {
        error "process status has no command name"
    }
    set fields [regexp -all -inline {\S+} [string range $text $last+1 end]]
    if {[llength $fields] < 15} {
        error "process status holds [llength $fields] fields after the command name"
    }
    set total 0
    foreach value [lrange $fields 11 14] {
        if {![string is integer -strict $value] || $value < 0} {
            error "process status holds CPU time '$value'"
        }
        incr total $value
    }
    if {![string is integer -strict $ticks] || $ticks <= 0} {
        error "clock ticks per second read '$ticks'"
    }
    return [expr {double($total) / $ticks}]
}

proc full_trim::cpu_now {} {
    return [full_trim::cpu_seconds [spice::file_text /proc/self/stat] [exec getconf CLK_TCK]]
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
# Text of doc/full_trim.txt from the figures named in the first line
proc full_trim::record {figures} {
    set names {commit corner code iout_ua iout1_ua iout2_ua iout3_ua error_pct model_code
        cpu_minutes verdict run}
    foreach name $names {
        if {![dict exists $figures $name] || [string trim [dict get $figures $name]] eq ""} {
            error "record has no $name"
        }
    }
    set lines [list "# generated by scripts/full_trim.tcl (make full-trim) from commit [dict get $figures commit]"]
    foreach name $names {
        lappend lines [format "%-11s = %s" $name [dict get $figures $name]]
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------
proc full_trim::main {} {
    set root $full_trim::root
    cd $root
    set folder [file join $root build full_trim]
    file delete -force $folder
    file mkdir $folder
    set commit [exec git -C $root describe --always --dirty --abbrev=7]

    # Model code, and the netlist and header of the same core
    set before [full_trim::cpu_now]
    set out [file join build signoff fulltrim_trim]
    set signoff signoff
    if {[info exists ::env(SIGNOFF)] && $::env(SIGNOFF) ne ""} {
        set signoff $::env(SIGNOFF)
    }
    set status [catch {exec $signoff sim signoff/etamir.toml trim --corner $full_trim::corner \
        --samples 0 -j 1 --out $out >@ stdout 2>@ stderr} message]
    if {$status} {
        puts stderr "full_trim.tcl: signoff sim of the trim bench ended with: $message"
    }
    set benches [glob -nocomplain -type d [file join $root $out spec trim $full_trim::corner*]]
    if {[llength $benches] != 1} {
        error "the trim bench left [llength $benches] run folders at $full_trim::corner, not one"
    }
    set bench [lindex $benches 0]
    set modelCode [full_trim::model_code [spice::file_text [file join $bench command.log]]]
    foreach file {header.spice cells.spice} {
        if {![file exists [file join $bench $file]]} {
            error "the trim bench left no $file in $bench"
        }
    }
    set header ".include [file join $bench header.spice]"
    set netlist [file join $bench cells.spice]
    set fitted [expr {[full_trim::cpu_now] - $before}]
    puts stderr [format "trim bench: model code %d, %.1f CPU minutes" $modelCode [expr {$fitted / 60.0}]]

    # Clocked start at code 64 with the half unit in, as the logic holds it
    # before TRIM_START
    set before [full_trim::cpu_now]
    set settings [list word 64 half 1 vo0 0 rload0 50k]
    set start [core::settled_start $folder start $header $netlist $settings]
    set image [full_trim::compile $folder]
    set deck [full_trim::deck "$header\n.include $netlist" \
        [file join $root cells etamir_core.spice] $settings [dict get $start initial] \
        $image $full_trim::length 0.25n]
    spice::run $folder search $deck {done_us}
    set searched [full_trim::figures [spice::file_text [file join $folder search.log]] \
        $full_trim::length]
    set simulated [expr {[full_trim::cpu_now] - $before}]

    set code [dict get $searched code]
    lassign [dict get $searched outputs] iout0 iout1 iout2 iout3
    set error [full_trim::error_pct $iout0]
    foreach strobe [dict get $searched strobes] {
        lassign $strobe bit comp time iout
        puts stderr [format "bit %d at %.3f us: IOUT0 %.5f uA, COMP %d" $bit $time $iout $comp]
    }
    puts stderr [format "search: TRIM_DONE at %.3f us, %.1f CPU minutes" \
        [dict get $searched done_us] [expr {$simulated / 60.0}]]

    set text [full_trim::record [dict create \
        commit      $commit \
        corner      $full_trim::corner \
        code        $code \
        iout_ua     [format %.5f $iout0] \
        iout1_ua    [format %.5f $iout1] \
        iout2_ua    [format %.5f $iout2] \
        iout3_ua    [format %.5f $iout3] \
        error_pct   [format %+.3f $error] \
        model_code  $modelCode \
        cpu_minutes [format %.1f [expr {($fitted + $simulated) / 60.0}]] \
        verdict     [full_trim::verdict $code $error] \
        run         "make full-trim"]]
    set handle [open [file join $root doc full_trim.txt] w]
    puts -nonewline $handle $text
    close $handle
    puts -nonewline $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {full_trim::main} message]} {
        puts stderr "full_trim.tcl: $message"
        exit 1
    }
}
