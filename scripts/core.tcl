# ============================================================================
# core.tcl    Core decks, clocked starts and the settling check
# ============================================================================

source [file join [file dirname [info script]] loop.tcl]

namespace eval core {}

set core::clock 20e6

# The settled clocked output of the linear array reads about 2.9% above
# the output of the averaged operating point (tt, code 64, IOUT0 into
# 50 kOhm, 10.245 uA clocked against 10.032 uA from a start already divided
# by 1.008), and the loop takes about 1.3 us at tt to remove each factor e
# of a start that far off. Clocked starts therefore divide the averaged
# resistor by this ratio, unless a fit has measured its own.
set core::ratio 1.029

# The same ratio at 27 C and 1.8 V read 1.019 on ss and 1.041 on ff (gain
# runs of the sign-off run on commit 39048ad), and a start 1% off cost the
# gain run at slow_cold 5 us more. A start takes its process's ratio where
# signoff names the process. It moves only where a run starts, never the
# settled figure.
set core::ratios {tt 1.029 ss 1.019 ff 1.041}

proc core::start_ratio {} {
    if {[info exists ::env(SIGNOFF_PROCESS)] && [dict exists $core::ratios $::env(SIGNOFF_PROCESS)]} {
        return [dict get $core::ratios $::env(SIGNOFF_PROCESS)]
    }
    return $core::ratio
}

# Longest clocked run, its last checkpoint. The ratio moves by about 0.5%
# between corners, codes and mismatch samples, and at slow_cold the loop
# removes only a factor of about 1.5 of the error each microsecond, so a
# run there at code 30 still read 0.023% between its last two microseconds
# at 8 us.
set core::length 10e-6

# Fixture settings of a settled core: every output into 0.5 V, code 64 with
# the half unit in, the first CLK edge one period after the start, supplies
# up
set core::defaults [list \
    vo 0.5 vo0 0.5 rload0 100 tclk $loop::first_edge nclk 0 width 24n word 64 half 1 \
    ramp 1 tramp 1n]

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
proc core::root {} {
    return [file normalize [file join [file dirname [info script]] ..]]
}
set core::rootDir [core::root]

# .param line of the fixture, defaults overridden by settings
proc core::parameters {settings} {
    set values [dict merge $core::defaults $settings]
    set line ".param"
    dict for {name value} $values {
        append line " $name=$value"
    }
    return $line
}

# The fixture's text. Outputs 1 to 3 follow vo unless the settings give
# one its own voltage (vo1, vo2, vo3).
proc core::fixture {settings} {
    set text [spice::file_text [file join $core::rootDir benches fixture.spice]]
    foreach out {1 2 3} {
        if {[dict exists $settings vo$out]} {
            set text [loop::replace_element $text VO$out "VO$out O$out 0 {vo$out}"]
        }
    }
    return $text
}

# One core deck: the lines that bring in models and cells, the fixture at
# the given settings, extra element lines and a control block
proc core::deck {title includes settings extra control} {
    return "* $title
$includes
.include [file join $core::rootDir cells etamir_core.spice]
[core::parameters $settings]
[core::fixture $settings]
$extra
.control
$control
.endc
.end"
}

# The element line of CB in the core, for the averaged loop
proc core::cb_line {} {
    set text [spice::file_text [file join $core::rootDir cells etamir_core.spice]]
    if {![regexp -line {^XCB\s.*$} $text line]} {
        error "etamir_core.spice has no element XCB"
    }
    return $line
}

# ----------------------------------------------------------------------------
# Clocked start
# ----------------------------------------------------------------------------
# .ic lines that start a clocked run of the core in its clocked state, from
# the operating point of the same core with the averaged resistor for the
# code, half unit and corner joined at node A. header holds the models and
# conditions (a file, then any lines that override it), netlist is the
# cells file. The averaged resistor is divided by scale, the clocked
# output's ratio to the averaged one, so that the gate line starts close to
# its clocked final.
proc core::settled_start {folder name header netlist settings {scale ""}} {
    if {$scale eq ""} {
        set scale [core::start_ratio]
    }
    set values [dict merge $core::defaults $settings]
    set word [dict get $values word]
    set half [dict get $values half]

    set includes "$header\n.include $netlist"
    set parts [spice::run $folder ${name}_parts \
        [averaged::parts_deck $includes [core::cb_line] $word $half] \
        {cs_f cb_f r20_ohm r60_ohm}]
    dict with parts {}
    if {![string is double -strict $scale] || $scale < 0.8 || $scale > 1.25} {
        error "settled start scaled by '$scale'"
    }
    set resistance [expr {[averaged::resistance $cs_f $cb_f $core::clock] / $scale}]
    set length [averaged::length $r20_ohm $r60_ohm $resistance]

    set fixture [core::fixture $settings]
    set initial [loop::settled_start $folder ${name}_averaged $includes \
        [file join $core::rootDir cells etamir_core.spice] [core::parameters $settings] \
        $fixture $length [dict create cs $cs_f cb $cb_f] \
        [core::probe_control] $resistance]
    return [dict create initial $initial \
        draw [core::draw [spice::file_text [file join $folder ${name}_averaged.log]]]]
}

# Output 0's current at the averaged operating point of a clocked start,
# in uA, from the short run's log
proc core::averaged_ua {folder name} {
    set text [spice::file_text [file join $folder ${name}_averaged.log]]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {[regexp -all -line {^start_iload0\s*=} $text] != 1 ||
        ![regexp -line "^start_iload0\\s*=\\s*($number)\\s*\$" $text -> current] ||
        ![string is double -strict $current] || $current <= 0} {
        error "averaged operating point of $name has no single output 0 current"
    }
    return [expr {1e6 * $current}]
}

# ----------------------------------------------------------------------------
# Mismatch draw of one device
# ----------------------------------------------------------------------------
# The comparator's last device is instantiated after every other block of
# the core, so any device added or removed ahead of it shifts its draw.
# Both the averaged and the clocked deck print its threshold shift, and a
# run whose two values differ is not used.
set core::probe {@m.xdut.xcmp.xo2.msky130_fd_pr__pfet_01v8[delvto]}

proc core::probe_control {} {
    return "let draw = $core::probe\necho \"draw_v = \$&draw\""
}

proc core::draw {text} {
    return [dict get [spice::figures $text {draw_v}] draw_v]
}

# ----------------------------------------------------------------------------
# Settling check
# ----------------------------------------------------------------------------
# A clocked figure is the mean of the last microsecond before a checkpoint,
# taken only when it agrees with the mean of the microsecond before within
# 0.02%.
set core::tolerance 2e-4

# Whether the two means agree within the tolerance. A missing, garbled or
# zero mean fails.
proc core::agrees {run output early late} {
    foreach {name value} [list early $early late $late] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$run, $output: $name mean reads '$value'"
        }
    }
    if {$late == 0} {
        error "$run, $output: last microsecond averages zero"
    }
    return [expr {abs($late - $early) <= $core::tolerance * abs($late)}]
}

# The late mean where the two agree within the tolerance. Otherwise the run
# is printed as unsettled on stderr and the figure is refused.
proc core::settled {run output early late} {
    if {![core::agrees $run $output $early $late]} {
        puts stderr [format "unsettled: run %s, %s, means %.6g and %.6g over the last two microseconds (%+.4f%%)" \
            $run $output $early $late [expr {100.0 * ($late - $early) / $late}]]
        return -code error -errorcode {CORE UNSETTLED} "run $run is unsettled at $output"
    }
    return $late
}

# ----------------------------------------------------------------------------
# Checkpoints
# ----------------------------------------------------------------------------
# A clocked run checks its outputs at 2 us and at each whole microsecond
# after it, the last check at length, and ends at the first checkpoint
# where all four are settled. A run shorter than 2 us has one checkpoint.
set core::first_checkpoint 2e-6

# Checkpoint times of a run of length seconds
proc core::checkpoints {length} {
    if {![string is double -strict $length] || $length < 2e-6} {
        error "clocked run of '$length' s is shorter than two microseconds"
    }
    set times {}
    for {set micro [expr {round($core::first_checkpoint * 1e6)}]} \
            {$micro * 1e-6 < $length - 1e-12} {incr micro} {
        lappend times [expr {$micro * 1e-6}]
    }
    lappend times [expr {double($length)}]
    return $times
}

# Measures of checkpoint index at time seconds: the means of the two
# microseconds before it for every output, printed in uA, and the deck's
# own verdict in tail_settled. meas keeps seven digits, and the means are
# printed to ten so that the deck and core::agrees judge the same numbers.
# Each checkpoint measures into new vectors, because a failed meas keeps an
# old vector's value.
proc core::checkpoint_control {index time} {
    set first [format %.6g [expr {$time - 2e-6}]]
    set middle [format %.6g [expr {$time - 1e-6}]]
    set end [format %.6g $time]
    set tag checkpoint$index
    set lines [list \
        "let ${tag}_time_us = 1e6 * time\[length(time) - 1\]" \
        "print ${tag}_time_us" \
        "let tail_settled = 1" \
        "let tail_wander = 0"]
    for {set out 0} {$out < 4} {incr out} {
        set early ${tag}_early$out
        set late ${tag}_late$out
        lappend lines \
            "meas tran $early avg i(VO$out) from=$first to=$middle" \
            "meas tran $late avg i(VO$out) from=$middle to=$end" \
            "let ${early}_ua = 1e6 * $early" \
            "let ${late}_ua = 1e6 * $late" \
            "print ${early}_ua" \
            "print ${late}_ua" \
            "let tail_settled = tail_settled and (abs($late - $early) le $core::tolerance * abs($late))" \
            "let early$out = $early" \
            "let late$out = $late"
        if {$index >= $core::wander_from} {
            lappend lines "let tail_wander = tail_wander or ((abs($late - $early) gt $core::tolerance * abs($late)) and (abs($late - $early) gt $core::wander_ratio * abs(change$out)))"
        }
        lappend lines "let change$out = $late - $early"
    }
    lappend lines \
        "let tail_end_us = [format %.6g [expr {$time * 1e6}]]" \
        "let tail_from = $middle" \
        "let tail_to = $end"
    return [join $lines "\n"]
}

# At 0.25 ns the means of a run at ff can wander by 0.02 to 0.03% a
# microsecond without settling, where a settling loop shrinks the change
# between its microsecond means by at least a third each microsecond
# (slow_cold). From the fourth checkpoint (5 us) a run whose unsettled
# change has not shrunk to 0.9 of the one before is ended there as
# unsettled. Judged from 4 us, while the loop at ff still settles, it sent
# three of six drift runs at fast_hot to 0.125 ns.
set core::wander_from 4
set core::wander_ratio 0.9

# Source whose node reads the elapsed time in us, for the stops
set core::elapsed "VELAPSED ELAPSED 0 pwl(0 0 1m 1k)"

# The transient of a clocked run with its checkpoints, for a deck that
# holds core::elapsed. It stops just after each checkpoint but the last
# and resumes only while some output is unsettled. A stop on time sets a
# breakpoint whose step cut moved the 5 to 6 us mean of the tt main run
# by 0.037%, so the stops watch v(ELAPSED), which adds no time point.
# ngspice applies the .ic lines of the clocked start again at each
# resume, which still moved that mean by 0.012%. Each stop is deleted
# before the next is set, since a stop condition that still holds would
# halt the run again at once. ngspice reads '>' as a redirection, so the
# conditions use gt and eq. After the run, early0 to late3 hold the means
# in A before the checkpoint that ended it, and tail_from and tail_to its
# last microsecond, for a caller's measures.
proc core::tail_control {length {step 0.25n} {wander 0}} {
    set times [core::checkpoints $length]
    set count [llength $times]
    set lines [list "save v(ELAPSED)" "set numdgt=10"]
    if {$count > 1} {
        lappend lines "stop when v(ELAPSED) gt [format %.6g [expr {[lindex $times 0] * 1e6}]]"
    }
    lappend lines "tran $step [format %.6g $length] 0 $step"
    set closing {}
    for {set index 1} {$index <= $count} {incr index} {
        set indent [string repeat "  " [expr {$index - 1}]]
        foreach line [split [core::checkpoint_control $index [lindex $times $index-1]] "\n"] {
            lappend lines $indent$line
        }
        if {$index < $count} {
            set unsettled [expr {$wander ? "(tail_settled eq 0) and (tail_wander eq 0)" : "tail_settled eq 0"}]
            lappend lines "${indent}if $unsettled" "$indent  delete all"
            if {$index + 1 < $count} {
                lappend lines "$indent  stop when v(ELAPSED) gt [format %.6g [expr {[lindex $times $index] * 1e6}]]"
            }
            lappend lines "$indent  resume"
            set closing [linsert $closing 0 "${indent}end"]
        }
    }
    lappend lines {*}$closing "echo \"tail_end_us = \$&tail_end_us\"" "echo \"tail_wander = \$&tail_wander\""
    return [join $lines "\n"]
}

# Means of the checkpoint that ended a run, read from its log text, as a
# dict of end_us, early and late (lists over outputs 0 to 3, in uA). Every
# checkpoint up to the end must have printed its time and means, every
# earlier one must be unsettled by core::agrees, and no later one may have
# printed anything.
proc core::tail_figures {run text length} {
    set times [core::checkpoints $length]
    set ended [dict get [spice::figures $text {tail_end_us}] tail_end_us]
    set last -1
    foreach time $times {
        if {abs($time * 1e6 - $ended) < 1e-6} {
            set last [lsearch -exact $times $time]
        }
    }
    if {$last < 0} {
        error "run $run ended at '$ended' us, which is no checkpoint of a [expr {$length * 1e6}] us run"
    }

    for {set index 1} {$index <= [llength $times]} {incr index} {
        set tag checkpoint$index
        set names [list ${tag}_time_us]
        for {set out 0} {$out < 4} {incr out} {
            lappend names ${tag}_early${out}_ua ${tag}_late${out}_ua
        }
        if {$index > $last + 1} {
            if {[regexp -line "^\\s*${tag}_" $text]} {
                error "run $run ended at $ended us but measured checkpoint $index"
            }
            continue
        }

        set found [spice::figures $text $names]
        set time_us [expr {[lindex $times $index-1] * 1e6}]
        if {[dict get $found ${tag}_time_us] < $time_us - 1e-6} {
            error "run $run reached [dict get $found ${tag}_time_us] us at the $time_us us checkpoint"
        }
        set early [lmap out {0 1 2 3} {dict get $found ${tag}_early${out}_ua}]
        set late [lmap out {0 1 2 3} {dict get $found ${tag}_late${out}_ua}]
        set settled 1
        foreach out {0 1 2 3} before $early after $late {
            if {![core::agrees $run "output $out" $before $after]} {
                set settled 0
            }
        }
        if {$index <= $last && $settled} {
            error "run $run was settled at the $time_us us checkpoint but ran on to $ended us"
        }
    }
    return [dict create end_us $ended early $early late $late]
}

# The settled outputs of a run from its log text, as a dict of end_us and
# outputs (iout0_ua to iout3_ua). A run unsettled at its last checkpoint
# is refused by core::settled.
proc core::tail_outputs {run text length} {
    set tail [core::tail_figures $run $text $length]
    puts stderr "run $run ended at the [dict get $tail end_us] us checkpoint"
    set outputs [dict create]
    foreach out {0 1 2 3} early [dict get $tail early] late [dict get $tail late] {
        dict set outputs iout${out}_ua [core::settled $run "output $out" $early $late]
    }
    return [dict create end_us [dict get $tail end_us] outputs $outputs]
}

# ----------------------------------------------------------------------------
# Settled clocked run
# ----------------------------------------------------------------------------
# The clock generator's inner edges are not breakpoints. With a 1 ns step
# limit they landed late and moved the output by up to 3% with AVDD, and at
# 0.5 ns the fast_hot output still wandered by 1%, so every clocked run of
# the core that is held to 1% steps at 0.25 ns. KLU solves the same matrix
# about 11% faster than the default sparse solver. At ff, -40 C and 1.98 V
# the 0.25 ns step itself made the microsecond means wander by 0.1% and
# read 0.65% high, while 0.125 ns settled to seven digits, so a run left
# unsettled or ended as wandering at 0.25 ns is run once more at 0.125 ns
# before it is refused.
#
# A clocked run of the core from its clocked start, for at most length
# seconds. Returns iout0_ua to iout3_ua, each the settled mean of the last
# microsecond before the checkpoint that ended the run, and any figures
# that more adds to the control block. A caller measures over that
# microsecond with from=$&tail_from to=$&tail_to.
proc core::settled_outputs {folder name header netlist settings length {extra ""} {more ""} {wanted {}} {scale ""}} {
    if {$scale eq ""} {
        set scale [core::start_ratio]
    }
    set start [core::settled_start $folder $name $header $netlist $settings $scale]
    set steps [list $name 0.25n ${name}_fine 0.125n]
    foreach {run step} $steps {
        set control "save i(VO0) i(VO1) i(VO2) i(VO3) i(VAVDD) i(VDVDD)\noption klu"
        append control "\n[core::tail_control $length $step [expr {$step ne [lindex $steps end]}]]"
        append control "\n[core::probe_control]\n$more"
        set deck [core::deck "clocked core" "$header\n.include $netlist" $settings \
            "VPD PDNS 0 {dvdd}\nVST STBS 0 0\n$core::elapsed\n$extra\n[dict get $start initial]" $control]
        set found [spice::run $folder $run $deck [concat tail_end_us draw_v $wanted]]

        if {[dict get $found draw_v] != [dict get $start draw]} {
            error "run $run: the probed device draws [dict get $start draw] V averaged and [dict get $found draw_v] V clocked"
        }
        if {![catch {core::tail_outputs $run [spice::file_text [file join $folder $run.log]] $length} tail options]} {
            break
        }
        if {[dict get $options -errorcode] ne {CORE UNSETTLED} || $step eq [lindex $steps end]} {
            return -options $options $tail
        }
        puts stderr "run $run is rerun at a [lindex $steps end] step"

        # The rerun starts from output 0's last mean at the coarse step,
        # which lies within about 0.5% of the fine step's final.
        set late [lindex [dict get [core::tail_figures $run \
            [spice::file_text [file join $folder $run.log]] $length] late] 0]
        set start [core::settled_start $folder ${name}_fine $header $netlist $settings \
            [expr {$scale * $late / [core::averaged_ua $folder $name]}]]
    }
    set figures [dict get $tail outputs]
    foreach figure $wanted {
        dict set figures $figure [dict get $found $figure]
    }
    return $figures
}
