# ============================================================================
# test_flow.tcl    Parsing of the flow's timing and routing reports
# ============================================================================

source [file join [file dirname [info script]] .. scripts timing.tcl]

set caseDir [file join [file dirname [info script]] cases]
set workDir [file join [pwd] build tests flow]
file mkdir $workDir

# One report_checks path in OpenSTA's layout
proc sta_path {type slack {tag ""}} {
    if {$tag eq ""} {
        set tag [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    }
    set check [expr {$type eq "max" ? "setup" : "hold"}]
    return [join [list \
        "Startpoint: COMP (input port clocked by CLK)" \
        "Endpoint: trial\[1\]\$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by CLK)" \
        "Path Group: CLK" \
        "Path Type: $type" \
        "" \
        "                      10.0000   10.0000 ^ input external delay" \
        "                                49.6527   data required time" \
        "                      -0.0785   49.6527   library $check time" \
        "-------------------------------------------------------------------------------" \
        [format "%38s   slack (%s)" $slack $tag] \
        "" ""] \n]
}

# A report of the given {type slack} paths and its worst slack lines
proc sta_report {paths worstMax worstMin} {
    set text "Found 0 unannotated drivers.\n"
    foreach {type slack} $paths {
        append text [sta_path $type $slack]
    }
    append text "worst slack max $worstMax\nworst slack min $worstMin\n"
    return $text
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
check "setup and hold of a known report keep their own values" {
    set text [sta_report {max 12.5000 min 0.1832} 12.5000 0.1832]
    expect_near [timing::worst $text max] 12.5 1e-9
    expect_near [timing::worst $text min] 0.1832 1e-9
}

check "a violated hold keeps its sign" {
    set text [sta_report {max 30.0000 min -0.2500} 30.0000 -0.2500]
    expect_near [timing::worst $text min] -0.25 1e-9
    expect_near [timing::worst $text max] 30.0 1e-9
}

check "worst setup of unequal paths, in both orders" {
    set first [sta_report {max 3.0000 max 1.0000 min 0.5000} 1.0000 0.5000]
    set second [sta_report {max 1.0000 max 3.0000 min 0.5000} 1.0000 0.5000]
    expect_near [timing::worst $first max] 1.0 1e-9
    expect_near [timing::worst $second max] 1.0 1e-9
}

check "worst hold of unequal paths, in both orders" {
    set first [sta_report {min 0.9000 min 0.2000 max 5.0000} 5.0000 0.2000]
    set second [sta_report {min 0.2000 min 0.9000 max 5.0000} 5.0000 0.2000]
    expect_near [timing::worst $first min] 0.2 1e-9
    expect_near [timing::worst $second min] 0.2 1e-9
}

check "an OpenSTA report of the routed block reads as listed" {
    set found [timing::slack [file join $caseDir flow_timing.rpt]]
    expect_near [dict get $found setup] 34.1516 1e-9
    expect_near [dict get $found hold] 0.1858 1e-9
}

check "a missing report fails" {
    expect_error "*missing*" {timing::slack [file join $workDir absent.rpt]}
}

check "a report with no paths fails" {
    write_file $workDir/empty.rpt "No paths found.\nworst slack max INF\nworst slack min INF\n"
    expect_error "*no max path*" {timing::slack $workDir/empty.rpt}
}

check "a garbled slack fails" {
    set text [string map {"12.5000   slack" "12.5x00   slack"} \
        [sta_report {max 12.5000 min 0.1832} 12.5000 0.1832]]
    expect_error "*not a number*" {timing::worst $text max}
}

check "a slack whose sign disagrees with its tag fails" {
    set text "[sta_path max -1.0000 MET]worst slack max -1.0000\n"
    expect_error "*tagged MET*" {timing::worst $text max}
}

check "a path without its type fails" {
    set text [string map {"Path Type: min" ""} \
        [sta_report {max 12.5000 min 0.1832} 12.5000 0.1832]]
    expect_error "*without a type*" {timing::worst $text max}
}

check "a worst slack line that misses a listed path fails" {
    set text [sta_report {max 12.5000 min 0.1832} 10.0000 0.1832]
    expect_error "*differs*" {timing::worst $text max}
}

check "a report without its worst slack line fails" {
    set text [sta_report {max 12.5000 min 0.1832} 12.5000 0.1832]
    regsub -line {^worst slack min .*$} $text "" text
    expect_error "*worst slack min*" {timing::worst $text min}
}

check "an unbounded worst slack fails" {
    set text [sta_report {max 12.5000 min 0.1832} INF 0.1832]
    expect_error "*not a number*" {timing::worst $text max}
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
set routeText "\[INFO DRT-0199\]   Number of violations = 89.
\[INFO DRT-0199\]   Number of violations = 3.
\[INFO ANT-0002\] Found 2 net violations.
\[INFO ANT-0001\] Found 4 pin violations.
"
set drcEntry "violation type: Metal Spacing
\tsrcs: net:TRIM_WORD\[3\] net:VSS
\tbbox = (70.0000, 51.8450) - (70.0200, 51.8700) on Layer met3
"

check "the router's last count is read and matches its report" {
    write_file $workDir/route.log $routeText
    write_file $workDir/route.rpt [string repeat $drcEntry 3]
    expect_equal [timing::route_violations $workDir/route.log $workDir/route.rpt] 3
}

check "a clean route reads zero against an empty report" {
    write_file $workDir/clean.log "$routeText\[INFO DRT-0199\]   Number of violations = 0.\n"
    write_file $workDir/clean.rpt ""
    expect_equal [timing::route_violations $workDir/clean.log $workDir/clean.rpt] 0
}

check "a count that the report contradicts fails" {
    write_file $workDir/route.log $routeText
    write_file $workDir/short.rpt $drcEntry
    expect_error "*lists 1*" {timing::route_violations $workDir/route.log $workDir/short.rpt}
}

check "a router log without a count or a garbled count fails" {
    write_file $workDir/none.log "\[INFO DRT-0165\] Start pin access.\n"
    write_file $workDir/garbled.log "$routeText\[INFO DRT-0199\]   Number of violations = x.\n"
    write_file $workDir/clean.rpt ""
    expect_error "*no violation count*" {timing::route_violations $workDir/none.log $workDir/clean.rpt}
    expect_error "*not a count*" {timing::route_violations $workDir/garbled.log $workDir/clean.rpt}
}

check "a missing router report fails" {
    write_file $workDir/route.log $routeText
    expect_error "*missing*" {timing::route_violations $workDir/route.log $workDir/absent.rpt}
}

check "antenna nets and pins of the last check add up" {
    write_file $workDir/antenna.log "$routeText\[INFO ANT-0002\] Found 1 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n"
    expect_equal [timing::antenna_violations $workDir/route.log] 6
    expect_equal [timing::antenna_violations $workDir/antenna.log] 1
}

check "a router log without an antenna check fails" {
    write_file $workDir/none.log "\[INFO DRT-0199\]   Number of violations = 0.\n"
    expect_error "*no antenna check*" {timing::antenna_violations $workDir/none.log}
}
