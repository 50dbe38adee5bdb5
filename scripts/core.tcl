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

# Length of a clocked run. In mismatch samples the ratio moved by up to
# 0.5%, which the last two microseconds of a 5 us run only just passed.
set core::length 6e-6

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
        set scale $core::ratio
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
        [core::probe_control]]
    return [dict create initial $initial \
        draw [core::draw [spice::file_text [file join $folder ${name}_averaged.log]]]]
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
# A clocked figure is the mean of the run's last microsecond, taken only
# when it agrees with the mean of the microsecond before within 0.02%.
set core::tolerance 2e-4

# Means of output out over the last two whole microseconds of a run that
# ends at length, as early and late, in uA
proc core::tail_control {out length} {
    if {![string is double -strict $length] || $length < 2e-6} {
        error "clocked run of '$length' s is shorter than two microseconds"
    }
    set middle [expr {$length - 1e-6}]
    set first [expr {$length - 2e-6}]
    return [join [list \
        "meas tran early$out avg i(VO$out) from=$first to=$middle" \
        "meas tran late$out avg i(VO$out) from=$middle to=$length" \
        "let early${out}_ua = 1e6 * early$out" \
        "let late${out}_ua = 1e6 * late$out" \
        "echo \"early${out}_ua = \$&early${out}_ua\"" \
        "echo \"late${out}_ua = \$&late${out}_ua\""] "\n"]
}

# The late mean where the two agree within the tolerance. Otherwise the run
# is printed as unsettled on stderr and the figure is refused.
proc core::settled {run output early late} {
    foreach {name value} [list early $early late $late] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$run, $output: $name mean reads '$value'"
        }
    }
    if {$late == 0} {
        error "$run, $output: last microsecond averages zero"
    }
    if {abs($late - $early) > $core::tolerance * abs($late)} {
        puts stderr [format "unsettled: run %s, %s, means %.6g and %.6g over the last two microseconds (%+.4f%%)" \
            $run $output $early $late [expr {100.0 * ($late - $early) / $late}]]
        error "run $run is unsettled at $output"
    }
    return $late
}

# ----------------------------------------------------------------------------
# Settled clocked run
# ----------------------------------------------------------------------------
# The clock generator's inner edges are not breakpoints. With a 1 ns step
# limit they landed late and moved the output by up to 3% with AVDD, and at
# 0.5 ns the fast_hot output still wandered by 1%, so every clocked run of
# the core that is held to 1% steps at 0.25 ns. KLU solves the same matrix
# about 11% faster than the default sparse solver.
#
# A clocked run of the core from its clocked start, for length seconds.
# Returns iout0_ua to iout3_ua, each the settled mean of the last
# microsecond, and any figures that more adds to the control block.
proc core::settled_outputs {folder name header netlist settings length {extra ""} {more ""} {wanted {}} {scale ""}} {
    set start [core::settled_start $folder $name $header $netlist $settings $scale]
    set control "save i(VO0) i(VO1) i(VO2) i(VO3) i(VAVDD) i(VDVDD)\noption klu\ntran 0.25n $length 0 0.25n"
    set names {}
    for {set out 0} {$out < 4} {incr out} {
        append control "\n[core::tail_control $out $length]"
        lappend names early${out}_ua late${out}_ua
    }
    append control "\n[core::probe_control]\n$more"
    set deck [core::deck "clocked core" "$header\n.include $netlist" $settings \
        "VPD PDNS 0 {dvdd}\nVST STBS 0 0\n$extra\n[dict get $start initial]" $control]
    set found [spice::run $folder $name $deck [concat $names draw_v $wanted]]

    if {[dict get $found draw_v] != [dict get $start draw]} {
        error "run $name: the probed device draws [dict get $start draw] V averaged and [dict get $found draw_v] V clocked"
    }
    set figures [dict create]
    for {set out 0} {$out < 4} {incr out} {
        dict set figures iout${out}_ua [core::settled $name "output $out" \
            [dict get $found early${out}_ua] [dict get $found late${out}_ua]]
    }
    foreach figure $wanted {
        dict set figures $figure [dict get $found $figure]
    }
    return $figures
}
