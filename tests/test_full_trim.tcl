# ============================================================================
# test_full_trim.tcl    Full trim deck on a stub core, and its figures
# ============================================================================

source [file join [file dirname [info script]] .. scripts full_trim.tcl]

set caseDir [file normalize [file join [file dirname [info script]] cases]]
set workDir [file join [pwd] build tests full_trim]
file delete -force $workDir
file mkdir $workDir

# ----------------------------------------------------------------------------
# Whole search on the stub core
# ----------------------------------------------------------------------------
# IOUT0 reaches 10 uA at code 37.3 with the half unit out and moves by 0.4%
# a code, so the search keeps code 37 (0100101) and the half unit puts
# IOUT0 at 10 uA x (1 + 0.004 x 0.2). A swapped bit order would end at 82
# and an inverted COMP at 90. The run steps at 5 ns, because the stub has
# no clocked nodes.
check "the logic on a stub core ends at code 37 with IOUT0 at 10.008 uA" {
    set image [full_trim::compile $workDir]
    set deck [full_trim::deck ".param vdd=1.8 dvdd=1.8 target=37.3 step=4m" \
        [file join $caseDir stub_core.spice] {word 64 half 1 vo0 0 rload0 50k} "" \
        $image $full_trim::length 5n]
    spice::run $workDir search $deck {done_us}
    set found [full_trim::figures [read_file [file join $workDir search.log]] $full_trim::length]
    expect_equal [dict get $found code] 37
    foreach output [dict get $found outputs] expected {10.008 10.1 10.2 10.3} {
        expect_near $output $expected 1e-4
    }
    expect_near [dict get $found done_us] 205.2 0.1
    set comps [lmap strobe [dict get $found strobes] {lindex $strobe 1}]
    expect_equal $comps {1 0 1 1 0 1 0}

    # IOUT0 before each strobe, at trial codes 64, 32, 48, 40, 36, 38 and 37
    foreach strobe [dict get $found strobes] trial {64 32 48 40 36 38 37} {
        expect_near [lindex $strobe 3] [expr {10.0 * (1.0 + 0.004 * ($trial - 37.3))}] 1e-4
    }
}

# ----------------------------------------------------------------------------
# Decisions and pins
# ----------------------------------------------------------------------------
proc decision_lines {comps} {
    set lines {}
    foreach bit {6 5 4 3 2 1 0} comp $comps {
        lappend lines "decision bit $bit comp $comp at [expr {51446 + (6 - $bit) * 25600}] ns"
    }
    return [join $lines "\n"]
}

check "decisions give the code of the bits kept where COMP read low" {
    set decisions [full_trim::decisions [decision_lines {1 0 1 1 0 1 0}]]
    expect_equal [full_trim::decided_code $decisions] 37
    expect_equal [full_trim::decided_code [full_trim::decisions [decision_lines {0 1 1 1 1 1 1}]]] 64
    expect_equal [full_trim::decided_code [full_trim::decisions [decision_lines {1 1 1 1 1 1 0}]]] 1
    expect_equal [full_trim::decided_code [full_trim::decisions [decision_lines {1 1 1 1 1 1 1}]]] 0
    expect_equal [full_trim::decided_code [full_trim::decisions [decision_lines {0 0 0 0 0 0 0}]]] 127
}

check "six decisions, a bit out of order or a garbled line fail" {
    set lines [split [decision_lines {1 0 1 1 0 1 0}] "\n"]
    expect_error "*6 decisions*" {full_trim::decisions [join [lrange $lines 0 5] "\n"]}
    set swapped [join [list [lindex $lines 1] [lindex $lines 0] {*}[lrange $lines 2 end]] "\n"]
    expect_error "*on bit 5, not bit 6*" {full_trim::decisions $swapped}
    set garbled [join [lreplace $lines 3 3 "decision bit 3 comp x at 128246 ns"] "\n"]
    expect_error "*unreadable*" {full_trim::decisions $garbled}
}

check "pin levels read as a code and half unit" {
    set levels {c0 1.0 c1 0.0 c2 0.98 c3 0.01 c4 0.0 c5 1.0 c6 0.0 half 1.0}
    expect_equal [full_trim::pin_code $levels] {37 1}
    expect_equal [full_trim::pin_code {c0 0 c1 0 c2 0 c3 0 c4 0 c5 0 c6 1 half 0}] {64 0}
}

check "a pin between levels or missing fails" {
    expect_error "*pin c3 reads '0.5'*" {
        full_trim::pin_code {c0 1 c1 0 c2 1 c3 0.5 c4 0 c5 1 c6 0 half 1}
    }
    expect_error "*pin half was not measured*" {
        full_trim::pin_code {c0 1 c1 0 c2 1 c3 0 c4 0 c5 1 c6 0}
    }
    expect_error "*pin c0 reads 'nan'*" {
        full_trim::pin_code {c0 nan c1 0 c2 1 c3 0 c4 0 c5 1 c6 0 half 1}
    }
}

# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------
# A log as the run prints it, with settings that a test may change
proc run_log {{changes {}}} {
    set values [dict merge {
        comps {1 0 1 1 0 1 0} done 205.199 logged 37 half 1
        pins {1 0 1 0 0 1 0 1} early0 10.0081 late0 10.0080
    } $changes]
    dict with values {}
    set lines [list [decision_lines $comps] \
        "search done code $logged half $half at 205198 ns" \
        "done_us = $done"]
    for {set strobe 1} {$strobe <= 7} {incr strobe} {
        lappend lines "strobe${strobe}_us = [expr {51.449 + 25.6 * ($strobe - 1)}]" \
            "decision${strobe}_ua = 10.0"
    }
    foreach pin {c0 c1 c2 c3 c4 c5 c6 half} level $pins {
        lappend lines "pin_${pin}_dvdd = $level"
    }
    lappend lines "early0_ua = $early0" "late0_ua = $late0"
    foreach out {1 2 3} {
        lappend lines "early${out}_ua = 10.$out" "late${out}_ua = 10.$out"
    }
    return [join $lines "\n"]
}

check "a settled run gives its last microsecond of each output" {
    set found [full_trim::figures [run_log] 214e-6]
    expect_equal [dict get $found code] 37
    expect_near [lindex [dict get $found outputs] 0] 10.0080 1e-9
    expect_near [lindex [dict get $found outputs] 3] 10.3 1e-9
}

check "an unsettled output is refused" {
    expect_error "*unsettled*" {full_trim::figures [run_log {early0 10.0 late0 10.0030}] 214e-6}
    expect_error "*unsettled*" {full_trim::figures [run_log {early0 10.0030 late0 10.0}] 214e-6}
}

check "pins or a logged end that disagree with the decisions fail" {
    expect_error "*pins hold code 36*" {
        full_trim::figures [run_log {pins {0 0 1 0 0 1 0 1}}] 214e-6
    }
    expect_error "*pins hold code 37, half 0*" {
        full_trim::figures [run_log {pins {1 0 1 0 0 1 0 0}}] 214e-6
    }
    expect_error "*ended at code 38*" {full_trim::figures [run_log {logged 38}] 214e-6}
    expect_error "*half 0*" {full_trim::figures [run_log {half 0}] 214e-6}
}

check "a TRIM_DONE too close to the means fails" {
    expect_error "*too late*" {full_trim::figures [run_log {done 208.5}] 214e-6}
    expect_error "*too late*" {full_trim::figures [run_log] 211e-6}
}

check "a missing end or figure fails" {
    set text [run_log]
    expect_error "*never reported*" {
        full_trim::figures [regsub -line {^search done.*$} $text ""] 214e-6
    }
    expect_error "*late2_ua missing*" {
        full_trim::figures [regsub -line {^late2_ua.*$} $text ""] 214e-6
    }
}

# ----------------------------------------------------------------------------
# Error, verdict and model code
# ----------------------------------------------------------------------------
check "the error against 10 uA keeps its sign and scale" {
    expect_near [full_trim::error_pct 10.1] 1.0 1e-9
    expect_near [full_trim::error_pct 9.95] -0.5 1e-9
    expect_error "*reads '0'*" {full_trim::error_pct 0}
    expect_error "*reads ''*" {full_trim::error_pct ""}
    expect_error "*reads 'inf'*" {full_trim::error_pct inf}
}

check "the verdict holds the error to 1% and the code off the range ends" {
    expect_equal [full_trim::verdict 58 0.99] pass
    expect_equal [full_trim::verdict 58 -0.99] pass
    expect_equal [full_trim::verdict 58 1.01] fail
    expect_equal [full_trim::verdict 58 -1.01] fail
    expect_equal [full_trim::verdict 1 0.0] pass
    expect_equal [full_trim::verdict 126 0.0] pass
    expect_equal [full_trim::verdict 0 0.0] fail
    expect_equal [full_trim::verdict 127 0.0] fail
    expect_error "*not a 7-bit code*" {full_trim::verdict 128 0.0}
    expect_error "*error reads 'x'*" {full_trim::verdict 58 x}
    expect_error "*error reads 'nan'*" {full_trim::verdict 58 nan}
}

check "the model code is read once from the trim bench's log" {
    set log "run gain ended at the 4 us checkpoint\ngain = 1.0305\ncode = 58\nbest_code = 58\n"
    expect_equal [full_trim::model_code $log] 58
    expect_error "*printed twice*" {full_trim::model_code "$log\ncode = 59\n"}
    expect_error "*code missing*" {full_trim::model_code "gain = 1.0305\n"}
    expect_error "*picked code '58.5'*" {full_trim::model_code "code = 58.5\n"}
    expect_error "*picked code '128'*" {full_trim::model_code "code = 128\n"}
}

# ----------------------------------------------------------------------------
# CPU time and record
# ----------------------------------------------------------------------------
check "CPU time adds own and waited-for children's ticks" {
    # utime 100, stime 50, cutime 2000, cstime 350, and other fields that a
    # wrong index would pick up
    set status "4242 (tcl sh) S 1 4242 4242 0 -1 4194304 900 7 0 0 100 50 2000 350 20 0 1 0 500 1000 300"
    expect_near [full_trim::cpu_seconds $status 100] 25.0 1e-9
    expect_near [full_trim::cpu_seconds $status 1000] 2.5 1e-9
    expect_near [full_trim::cpu_now] [full_trim::cpu_now] 1.0
}

check "a short or garbled process status fails" {
    expect_error "*no command name*" {full_trim::cpu_seconds "4242 tclsh S 1" 100}
    expect_error "*fields*" {full_trim::cpu_seconds "4242 (tclsh) S 1 4242" 100}
    expect_error "*CPU time 'x'*" {
        full_trim::cpu_seconds "1 (t) S 1 1 1 0 -1 0 0 0 0 0 100 x 2000 350 20" 100
    }
    expect_error "*ticks*" {
        full_trim::cpu_seconds "1 (t) S 1 1 1 0 -1 0 0 0 0 0 100 50 2000 350 20" 0
    }
}

check "the record names its generator and commit, then one figure a line" {
    set figures {commit abc1234 corner tt code 58 iout_ua 10.006 iout1_ua 10.01
        iout2_ua 10.01 iout3_ua 10.01 error_pct +0.060 model_code 58 cpu_minutes 61.2
        verdict pass run {make full-trim}}
    set lines [split [string trimright [full_trim::record $figures] "\n"] "\n"]
    expect_equal [lindex $lines 0] \
        "# generated by scripts/full_trim.tcl (make full-trim) from commit abc1234"
    expect_equal [llength $lines] 13
    expect_equal [lindex $lines 3] "code        = 58"
    expect_equal [lindex $lines end] "run         = make full-trim"
    expect_error "*record has no verdict*" {full_trim::record [dict remove $figures verdict]}
}
