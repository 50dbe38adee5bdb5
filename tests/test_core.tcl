# ============================================================================
# test_core.tcl    Settling checks and checkpoints of clocked runs, phase check
# ============================================================================

foreach script {spice averaged core} {
    source [file join [file dirname [info script]] .. scripts $script.tcl]
}

# Means of the last two microseconds of a known signal, as the run takes
# them: a step response 10 * (1 - 0.05 exp(-t / tau)) uA
proc tail_means {tau length} {
    set times {}
    set values {}
    for {set step 0} {$step <= 8000} {incr step} {
        set time [expr {$length * $step / 8000.0}]
        lappend times $time
        lappend values [expr {10.0 * (1.0 - 0.05 * exp(-$time / $tau))}]
    }
    return [list [waveform::mean $times $values [expr {$length - 2e-6}] [expr {$length - 1e-6}]] \
        [waveform::mean $times $values [expr {$length - 1e-6}] $length]]
}

check "a settled signal gives its last microsecond" {
    source [file join [file dirname [info script]] .. scripts waveform.tcl]
    # tau 0.5 us over 8 us: the last two means differ by about 1e-8 of 10 uA
    lassign [tail_means 0.5e-6 8e-6] early late
    expect_near [core::settled run "output 0" $early $late] 10.0 1e-6
}

check "an unsettled signal is refused and printed" {
    # tau 2 us over 4 us: the last two means differ by about 0.5%
    lassign [tail_means 2e-6 4e-6] early late
    if {abs($late - $early) / $late < 0.004} {
        error "test signal differs by only [expr {($late - $early) / $late}]"
    }
    expect_error "*gain is unsettled at output 0*" {core::settled gain "output 0" $early $late}
}

check "the 0.02% edge from both sides, rising and falling" {
    expect_near [core::settled run out 10.0 10.00199] 10.00199 1e-12
    expect_near [core::settled run out 10.00199 10.0] 10.0 1e-12
    expect_error "*unsettled*" {core::settled run out 10.0 10.00201}
    expect_error "*unsettled*" {core::settled run out 10.00201 10.0}
    expect_error "*unsettled*" {core::settled run out 10.0 10.02}
    expect_error "*unsettled*" {core::settled run out 10.0 9.98}
}

check "a missing or garbled mean fails" {
    expect_error "*early mean reads ''*" {core::settled run out "" 10.0}
    expect_error "*late mean reads 'nan'*" {core::settled run out 10.0 nan}
    expect_error "*late mean reads '1.0.0'*" {core::settled run out 10.0 1.0.0}
    expect_error "*averages zero*" {core::settled run out 0.0 0.0}
}

check "checkpoints at 2 us and each microsecond after, up to the length" {
    set times [core::checkpoints 6e-6]
    expect_equal [llength $times] 5
    foreach time $times expected {2e-6 3e-6 4e-6 5e-6 6e-6} {
        expect_near $time $expected 1e-15
    }
    expect_equal [llength [core::checkpoints 2e-6]] 1
    expect_near [core::checkpoints 2e-6] 2e-6 1e-15
    expect_equal [llength [core::checkpoints 3e-6]] 2
    expect_near [lindex [core::checkpoints 2.5e-6] end] 2.5e-6 1e-15
    expect_equal [llength [core::checkpoints 2.5e-6]] 2
    expect_error "*shorter than two*" {core::checkpoints 1.5e-6}
    expect_error "*shorter than two*" {core::checkpoints x}
}

check "each checkpoint measures the two microseconds before it" {
    set lines [split [core::tail_control 4e-6] "\n"]
    expect_equal [lsearch -all -inline -regexp $lines {^\s*(stop|tran|resume|delete)}] \
        [list "stop when v(ELAPSED) gt 2" "tran 0.25n 4e-06 0 0.25n" "  delete all" \
            "  stop when v(ELAPSED) gt 3" "  resume" "    delete all" "    resume"]
    foreach {name line} {
        checkpoint1_early2 "meas tran checkpoint1_early2 avg i(VO2) from=0 to=1e-06"
        checkpoint1_late2  "meas tran checkpoint1_late2 avg i(VO2) from=1e-06 to=2e-06"
        checkpoint2_early0 "  meas tran checkpoint2_early0 avg i(VO0) from=1e-06 to=2e-06"
        checkpoint3_late3  "    meas tran checkpoint3_late3 avg i(VO3) from=3e-06 to=4e-06"
    } {
        expect_equal [lsearch -all -inline -regexp $lines "meas tran $name "] [list $line]
    }
    expect_equal [lsearch -all -inline -regexp $lines {tail_(from|to) =}] \
        [list "let tail_from = 1e-06" "let tail_to = 2e-06" "  let tail_from = 2e-06" \
            "  let tail_to = 3e-06" "    let tail_from = 3e-06" "    let tail_to = 4e-06"]

    set lines [split [core::tail_control 2e-6] "\n"]
    expect_equal [lsearch -all -inline -regexp $lines {^\s*(stop|tran|resume|delete|if)}] \
        [list "tran 0.25n 2e-06 0 0.25n"]
    expect_equal [lsearch -all -inline -regexp $lines {meas tran checkpoint1_late0 }] \
        [list "meas tran checkpoint1_late0 avg i(VO0) from=1e-06 to=2e-06"]
}

# Log text of a clocked run: for each checkpoint reached, its time in us
# and the early and late means of outputs 0 to 3, then the end
proc tail_log {end checkpoints} {
    set text "Circuit: clocked core\n"
    set index 0
    foreach {time early late} $checkpoints {
        incr index
        append text "checkpoint${index}_time_us = $time\n"
        foreach out {0 1 2 3} before $early after $late {
            append text "checkpoint${index}_early${out}_ua = $before\n"
            append text "checkpoint${index}_late${out}_ua = $after\n"
        }
    }
    return "${text}draw_v = 0.001\ntail_end_us = $end\n"
}

# Means of outputs 0 to 3. Against settled, near agrees within 0.02% and
# low and high differ at output 3 by 0.1%, below and above.
set settled {10.0 10.1 9.9 10.2}
set near    {10.001 10.101 9.899 10.2015}
set low     {10.0 10.1 9.9 10.19}
set high    {10.0 10.1 9.9 10.21}

check "a run settled at the first checkpoint gives its last microsecond" {
    set text [tail_log 2 [list 2.00002 $near $settled]]
    set tail [core::tail_outputs first $text 4e-6]
    expect_equal [dict get $tail end_us] 2
    foreach out {0 1 2 3} value $settled {
        expect_near [dict get $tail outputs iout${out}_ua] $value 1e-12
    }
}

check "a run that settles at the second checkpoint gives the second's figures" {
    foreach early [list $low $high] {
        set text [tail_log 3 [list 2.00002 $early $settled 3.00002 $settled $near]]
        set tail [core::tail_outputs second $text 4e-6]
        expect_equal [dict get $tail end_us] 3
        foreach out {0 1 2 3} value $near {
            expect_near [dict get $tail outputs iout${out}_ua] $value 1e-12
        }
    }
}

check "a run settled at the last checkpoint only gives the last's figures" {
    set text [tail_log 4 [list 2.00002 $low $settled 3.00002 $settled $high 4 $high $high]]
    set tail [core::tail_outputs last $text 4e-6]
    expect_equal [dict get $tail end_us] 4
    expect_near [dict get $tail outputs iout3_ua] 10.21 1e-12
}

check "a run never settled is refused, rising and falling" {
    foreach early [list $low $high] {
        set text [tail_log 4 [list 2 $early $settled 3 $early $settled 4 $early $settled]]
        expect_error "*never is unsettled at output 3*" {core::tail_outputs never $text 4e-6}
        expect_error "*never is unsettled at output 3*" {core::tail_outputs never \
            [tail_log 4 [list 2 $settled $early 3 $settled $early 4 $settled $early]] 4e-6}
    }
}

check "a run the deck ended unsettled before the last checkpoint is refused" {
    set text [tail_log 2 [list 2.00002 $low $settled]]
    expect_error "*short is unsettled at output 3*" {core::tail_outputs short $text 4e-6}
}

check "a run that ran on past a settled checkpoint fails" {
    set text [tail_log 3 [list 2.00002 $near $settled 3.00002 $settled $settled]]
    expect_error "*settled at the 2.0 us checkpoint but ran on*" {core::tail_outputs long $text 4e-6}
    set text [tail_log 4 [list 2 $high $settled 3 $settled $near 4 $settled $settled]]
    expect_error "*settled at the 3.0 us checkpoint but ran on*" {core::tail_outputs long $text 4e-6}
}

check "a missing or garbled checkpoint figure fails" {
    set good [tail_log 3 [list 2.00002 $settled $high 3.00002 $settled $settled]]
    core::tail_outputs run $good 4e-6
    foreach {from to pattern} {
        "checkpoint2_late2_ua = 9.9\n"   ""                                "*checkpoint2_late2_ua missing*"
        "checkpoint1_early1_ua = 10.1\n" ""                                "*checkpoint1_early1_ua missing*"
        "checkpoint2_late2_ua = 9.9\n"   "checkpoint2_late2_ua = nan\n"    "*checkpoint2_late2_ua reads 'nan'*"
        "checkpoint1_late0_ua = 10.0\n"  "checkpoint1_late0_ua = 1.0.0\n"  "*checkpoint1_late0_ua reads '1.0.0'*"
        "checkpoint2_time_us = 3.00002\n" ""                               "*checkpoint2_time_us missing*"
        "checkpoint2_time_us = 3.00002\n" "checkpoint2_time_us = 2.7\n"    "*reached 2.7 us at the 3.0 us checkpoint*"
        "tail_end_us = 3\n"              ""                                "*tail_end_us missing*"
        "tail_end_us = 3\n"              "tail_end_us = 2.5\n"             "*ended at '2.5' us*"
        "tail_end_us = 3\n"              "tail_end_us = 2\n"               "*ended at 2 us but measured checkpoint 2*"
        "checkpoint2_late1_ua = 10.1\n"  "checkpoint2_late1_ua = 0\n"      "*output 1: last microsecond averages zero*"
    } {
        set text [string map [list $from $to] $good]
        if {$text eq $good} {
            error "'[string trim $from]' is not in the test log"
        }
        expect_error $pattern {core::tail_outputs run $text 4e-6}
    }
}

check "the averaged start's output 0 current is read in uA" {
    set folder [file join [pwd] build tests core]
    file mkdir $folder
    set path [file join $folder one_averaged.log]
    set handle [open $path w]
    puts $handle "start_iout0 = 5.01e-01\nstart_iload0 = 1.0016E-05\nnode0 = 0.5"
    close $handle
    expect_near [core::averaged_ua $folder one] 10.016 1e-9
    foreach text {"start_iout0 = 5.01e-01" "start_iload0 = 1e-05\nstart_iload0 = 1e-05"
            "start_iload0 = 1.0.0e-05" "start_iload0 = -1e-05" "start_iload0 = 0"} {
        set handle [open $path w]
        puts $handle $text
        close $handle
        expect_error "*no single output 0 current*" {core::averaged_ua $folder one}
    }
    expect_error "*" {core::averaged_ua $folder missing}
}

# Outputs 0 to 3 rising to 10 uA with their own time constants, run
# through the checkpoints of a 6 us run, or through one plain transient.
# Output 1 carries pulses of 0.01, 0.02 and 1 uA from 3.5, 4.5 and 5.5 us
# for 0.1 us, so the ripple that a caller measures over the run's last
# microsecond tells which microsecond that was. Returns the figures and
# the count of time points.
proc toy_run {name taus {plain 0}} {
    set deck "* outputs with known settling\n$core::elapsed\n"
    foreach out {0 1 2 3} tau $taus {
        append deck "B$out 0 N$out I = 10u * (1 - 0.05 * exp(-time / $tau))"
        if {$out == 1} {
            foreach start {3.5 4.5 5.5} height {0.01u 0.02u 1u} {
                append deck " + $height * (time > ${start}u) * (time < [expr {$start + 0.1}]u)"
            }
        }
        append deck "\nVO$out N$out 0 0\n"
    }
    append deck ".control\nsave i(VO0) i(VO1) i(VO2) i(VO3)\n"
    if {$plain} {
        append deck "tran 0.25n 6e-6 0 0.25n\n"
        set wanted {points}
    } else {
        append deck "[core::tail_control 6e-6]\n"
        append deck "meas tran swing1 pp i(VO1) from=\$&tail_from to=\$&tail_to\n"
        append deck "let ripple = abs(swing1 / late1)\necho \"ripple = \$&ripple\"\n"
        set wanted {points ripple}
    }
    append deck "let points = length(time)\necho \"points = \$&points\"\n.endc\n.end\n"
    set folder [file join [pwd] build tests core]
    file mkdir $folder
    set found [spice::run $folder $name $deck $wanted]
    if {$plain} {
        return $found
    }
    set tail [core::tail_outputs $name [spice::file_text [file join $folder $name.log]] 6e-6]
    return [dict merge $found $tail]
}

check "ngspice ends a run at the first checkpoint where every output settles" {
    # tau 0.3 us settles the last two means by 4 us and 0.45 us by 5 us,
    # and 2 us never. The 1 uA pulse unsettles output 1 at 6 us.
    set first [toy_run first {0.3u 0.3u 0.3u 0.3u}]
    expect_equal [dict get $first end_us] 4
    expect_near [dict get $first outputs iout0_ua] 10.0 1e-3
    expect_near [dict get $first ripple] 0.001 1e-4

    set second [toy_run second {0.3u 0.3u 0.45u 0.3u}]
    expect_equal [dict get $second end_us] 5
    expect_near [dict get $second outputs iout2_ua] 10.0 1e-3
    expect_near [dict get $second ripple] 0.002 1e-4

    expect_error "*never is unsettled at output 1*" {toy_run never {0.3u 0.3u 0.3u 2u}}
    set folder [file join [pwd] build tests core]
    set found [spice::figures [spice::file_text [file join $folder never.log]] \
        {tail_end_us ripple points}]
    expect_equal [dict get $found tail_end_us] 6
    expect_near [dict get $found ripple] 0.1 2e-3

    # stops and resumes add no time point to a plain run
    set plain [toy_run plain {0.3u 0.3u 0.3u 2u} 1]
    expect_equal [dict get $found points] [dict get $plain points]
}

# Output 3 rises with tau 0.1 us and steps by 0.08% every microsecond, up
# and down, as a run whose means wander at too coarse a step, or settles
# with tau 2.5 us; the others settle by 4 us
proc wander_run {name wander {slow 0}} {
    set deck "* an output that wanders\n$core::elapsed\n"
    foreach out {0 1 2 3} {
        set tau [expr {$out != 3 ? "0.3u" : ($slow ? "2.5u" : "0.1u")}]
        append deck "B$out 0 N$out I = 10u * (1 - 0.05 * exp(-time / $tau))"
        if {$out == 3 && !$slow} {
            append deck " + 4n * sgn(sin(3.14159265 * time / 1u))"
        }
        append deck "\nVO$out N$out 0 0\n"
    }
    append deck ".control\nsave i(VO0) i(VO1) i(VO2) i(VO3)\n"
    append deck "[core::tail_control 8e-6 0.25n $wander]\n.endc\n.end\n"
    set folder [file join [pwd] build tests core]
    file mkdir $folder
    spice::run $folder $name $deck {tail_end_us tail_wander}
}

check "a wandering run ends at the fourth checkpoint only where asked" {
    set found [wander_run wander 1]
    expect_equal [dict get $found tail_end_us] 5
    expect_equal [dict get $found tail_wander] 1
    set found [wander_run steady 0]
    expect_equal [dict get $found tail_end_us] 8

    # tau 2.5 us shrinks each change to 0.67 of the one before
    set found [wander_run slow 1 1]
    expect_equal [dict get $found tail_wander] 0
    expect_equal [dict get $found tail_end_us] 8
}

check "one series phase high at the operating point" {
    loop::check_phases "avdd = 1.8\nxdut.phia = 1.8\nxdut.phib = 1e-9\n"
    loop::check_phases "avdd = 1.62\nxdut.phia = 2e-3\nxdut.phib = 1.62\n"
    expect_error "*both series phases are high*" {loop::check_phases "avdd = 1.8\nxdut.phia = 1.8\nxdut.phib = 1.79\n"}
    expect_error "*both series phases are low*" {loop::check_phases "avdd = 1.8\nxdut.phia = 0\nxdut.phib = 0\n"}
    expect_error "*xdut.phib sits at 0.50*" {loop::check_phases "avdd = 1.8\nxdut.phia = 1.8\nxdut.phib = 0.9\n"}
    expect_error "*no single value of xdut.phia*" {loop::check_phases "avdd = 1.8\nxdut.phib = 0\n"}
}

check "an output with its own voltage leaves vo" {
    set lines [split [core::fixture {vo1 0.2}] "\n"]
    foreach {name value} {VO0 "VO0 O0 0 {vo0}" VO1 "VO1 O1 0 {vo1}" VO2 "VO2 O2 0 {vo}" VO3 "VO3 O3 0 {vo}"} {
        set found [lsearch -all -inline -regexp $lines "^$name\\s"]
        expect_equal $found [list $value]
    }
    set line [core::parameters {vo1 0.2 vo 1.0}]
    if {![string match "* vo1=0.2*" $line] || ![string match "* vo=1.0*" $line]} {
        error "parameters read '$line'"
    }
}

check "settled: an unsettled output is refused with its own error code" {
    set code [catch {core::settled run1 "output 0" 10.00 10.01} message options]
    expect_equal $code 1
    expect_equal [dict get $options -errorcode] {CORE UNSETTLED}
    expect_equal [core::settled run1 "output 0" 10.0010 10.0000] 10.0000
}
