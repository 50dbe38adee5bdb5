# ============================================================================
# test_datasheet.tcl    Datasheet readers, model curve and plot data
# ============================================================================

source [file join [file dirname [info script]] .. scripts datasheet.tcl]

set sheetDir [file join [pwd] build tests datasheet]
file delete -force $sheetDir
file mkdir $sheetDir
set casesDir [file join [file dirname [info script]] cases]

set tableHeader "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
set metLine "| every output at code 64 | at least 9.5, at most 10.5 | 10.249 | uA | tt | 10.249 | 10.249 | met on the schematic |\n"
set missedLine "| power-down release to within 1% of final, every output | at most 20 | 21.3 | us | slow_cold vout=1.0 | 4.667 | 21.3 | missed on the schematic |\n"

# ----------------------------------------------------------------------------
# Sign-off tables and report
# ----------------------------------------------------------------------------
check "a table's rows are quoted cell by cell as written" {
    write_file $sheetDir/table.md "$tableHeader$metLine$missedLine"
    set rows [datasheet::table $sheetDir/table.md]
    expect_equal [llength $rows] 2
    expect_equal [lindex $rows 0] {{every output at code 64} {at least 9.5, at most 10.5} 10.249 uA tt 10.249 10.249 {met on the schematic}}
    expect_equal [lindex $rows 1 4] "slow_cold vout=1.0"
}

check "a missing, empty or garbled table fails" {
    expect_error "*table.md is missing" {datasheet::table $sheetDir/none/table.md}
    write_file $sheetDir/table.md $tableHeader
    expect_error "*holds no row" {datasheet::table $sheetDir/table.md}
    write_file $sheetDir/table.md "| Row | Limit | Worst | Unit | Where | Status |\n|---|---|\n$metLine"
    expect_error "*does not start with the columns*" {datasheet::table $sheetDir/table.md}
    write_file $sheetDir/table.md "$tableHeader| every output | at most 1 | 0.5 | uA | tt | met |\n"
    expect_error "*row of 6 cells*" {datasheet::table $sheetDir/table.md}
    write_file $sheetDir/table.md "${tableHeader}every output | at most 1 |\n"
    expect_error "*not framed by bars*" {datasheet::table $sheetDir/table.md}
}

check "only rows whose status is not met are unmet, in either order" {
    write_file $sheetDir/table.md "$tableHeader$metLine$missedLine"
    lassign [datasheet::table $sheetDir/table.md] met missed
    set stretch [lreplace $met end end "met on the schematic (stretch)"]
    expect_equal [datasheet::unmet [list $met $missed $stretch]] [list $missed]
    expect_equal [datasheet::unmet [list $missed $met]] [list $missed]
    expect_equal [datasheet::unmet [list $met $stretch]] {}
}

check "a quoted row is the one row that matches, never none or two" {
    write_file $sheetDir/table.md "$tableHeader$metLine$missedLine"
    set rows [datasheet::table $sheetDir/table.md]
    expect_equal [lindex [datasheet::row $rows "power-down release*"] 2] 21.3
    expect_equal [lindex [datasheet::row [lreverse $rows] "power-down release*"] 2] 21.3
    expect_error "*0 rows like*" {datasheet::row $rows "*CLK duty*"}
    expect_error "*2 rows like*" {datasheet::row $rows "*every output*"}
}

check "values are read with quoted fields, and rows are picked in file order" {
    write_file $sheetDir/values.csv "row,where,value,unit,netlist
trimmed_output,tt dvdd=1.8,0.0458,%,schematic
comparator_offset,\"tt, sigma of 30 samples\",0.385,mV,schematic
model_agreement,tt dvdd=1.8,-0.0002,%,schematic
trimmed_output,slow_cold dvdd=1.8,0.1222,%,schematic
"
    set values [datasheet::values $sheetDir/values.csv]
    expect_equal [dict get [lindex $values 1] where] "tt, sigma of 30 samples"
    set picked [datasheet::values_of $values {model_agreement trimmed_output}]
    expect_equal [lmap entry $picked {dict get $entry value}] {0.0458 -0.0002 0.1222}
    expect_error "*no line of row search_accuracy" {datasheet::values_of $values {trimmed_output search_accuracy}}
}

check "a missing or garbled values file fails" {
    expect_error "*values.csv is missing" {datasheet::values $sheetDir/none/values.csv}
    write_file $sheetDir/values.csv "row,value\ntrimmed_output,0.1\n"
    expect_error "*does not start with the header*" {datasheet::values $sheetDir/values.csv}
    write_file $sheetDir/values.csv "row,where,value,unit,netlist\ntrimmed_output,tt,n/a,%,schematic\n"
    expect_error "*garbled line*" {datasheet::values $sheetDir/values.csv}
    write_file $sheetDir/values.csv "row,where,value,unit,netlist\ntrimmed_output,tt,0.1,%\n"
    expect_error "*garbled line*" {datasheet::values $sheetDir/values.csv}
}

set reportText {{"version": "1.6c", "name": "etamir_scres", "verdict": "PASS", "not_run": [],
 "figures": {"etamir_scres.area_um2": 11349.2505, "spec.half_unit": 0.499326},
 "checks": {"drc": {"status": "pass", "items": [{"name": "etamir_scres", "status": "pass", "text": "no violation"}]}}}}

check "a report gives its verdict, figures and check items" {
    write_file $sheetDir/report.json $reportText
    set report [datasheet::report $sheetDir/report.json]
    expect_equal [dict get $report verdict] PASS
    expect_equal [datasheet::figure $report etamir_scres.area_um2] 11349.2505
    expect_equal [datasheet::items $report drc] {{no violation}}
}

check "a missing or garbled report, or one without the figure or check, fails" {
    expect_error "*report.json is missing" {datasheet::report $sheetDir/none/report.json}
    write_file $sheetDir/report.json [string range $reportText 0 40]
    expect_error "*is not JSON*" {datasheet::report $sheetDir/report.json}
    write_file $sheetDir/report.json {{"name": "etamir", "figures": {}, "checks": {}}}
    expect_error "*has no verdict" {datasheet::report $sheetDir/report.json}
    write_file $sheetDir/report.json $reportText
    set report [datasheet::report $sheetDir/report.json]
    expect_error "*has no figure etamir.area_um2" {datasheet::figure $report etamir.area_um2}
    expect_error "*has no lvs check" {datasheet::items $report lvs}
}

check "pending lines are quoted as written, and one with no reason fails" {
    write_file $sheetDir/pending "# open items\nfull_trim     the full trim is not recorded yet\n\netamir:spec:drift   tool: seen twice\n"
    expect_equal [datasheet::pending $sheetDir/pending] {{full_trim {the full trim is not recorded yet}} {etamir:spec:drift {tool: seen twice}}}
    write_file $sheetDir/pending "full_trim\n"
    expect_error "*no reason*" {datasheet::pending $sheetDir/pending}
    expect_error "*pending is missing" {datasheet::pending $sheetDir/none/pending}
}

check "the commit of a checkout is named, and a changed tree is told" {
    set repo $sheetDir/repo
    file mkdir $repo
    exec git -C $repo init -q
    write_file $repo/a.txt "one\n"
    exec git -C $repo add a.txt
    exec git -C $repo -c user.name=test -c user.email=test@example.invalid commit -q -m one
    set commit [exec git -C $repo rev-parse --short HEAD]
    expect_equal [datasheet::revision $repo] [list $commit 0]
    write_file $repo/a.txt "two\n"
    expect_equal [datasheet::revision $repo] [list $commit 1]
    expect_error "*not a git checkout*" {datasheet::revision /}
}

# ----------------------------------------------------------------------------
# Records of the project
# ----------------------------------------------------------------------------
check "the full trim record is read with its generator" {
    set record [datasheet::full_trim [file join $casesDir full_trim.txt]]
    expect_equal [dict get $record code] 57
    expect_equal [dict get $record model_code] 58
    expect_equal [dict get $record iout_ua] 10.0123
    expect_equal [dict get $record iout1_ua] 10.0231
    expect_equal [dict get $record error_pct] +0.123
    expect_equal [dict get $record verdict] pass
    expect_equal [dict get $record run] "tclsh benches/nothing.tcl"
    expect_equal [string range [dict get $record generator] 0 11] "generated by"
}

check "a missing or garbled full trim record fails" {
    set text [read_file [file join $casesDir full_trim.txt]]
    expect_error "*full_trim.txt is missing" {datasheet::full_trim $sheetDir/none/full_trim.txt}
    write_file $sheetDir/trim.txt [join [lrange [split $text "\n"] 1 end] "\n"]
    expect_error "*does not name its generator*" {datasheet::full_trim $sheetDir/trim.txt}
    write_file $sheetDir/trim.txt [regsub -line {^cpu_minutes.*$} $text ""]
    expect_error "*has no cpu_minutes" {datasheet::full_trim $sheetDir/trim.txt}
    write_file $sheetDir/trim.txt [regsub -line {^verdict.*$} $text "verdict = ok"]
    expect_error "*not pass or fail" {datasheet::full_trim $sheetDir/trim.txt}
    write_file $sheetDir/trim.txt [regsub -line {^code .*$} $text "code = 57.5"]
    expect_error "*not a code" {datasheet::full_trim $sheetDir/trim.txt}
    write_file $sheetDir/trim.txt [regsub -line {^iout_ua.*$} $text "iout_ua = 10 uA"]
    expect_error "*not a number" {datasheet::full_trim $sheetDir/trim.txt}
    write_file $sheetDir/trim.txt "$text\ntrimmed at 10 uA\n"
    expect_error "*garbled line*" {datasheet::full_trim $sheetDir/trim.txt}
    write_file $sheetDir/trim.txt "$text\ncode = 58\n"
    expect_error "*gives code twice" {datasheet::full_trim $sheetDir/trim.txt}
}

check "the search's waits come from the RTL, and a missing one fails" {
    write_file $sheetDir/trim.sv "    localparam int FIRST_WAIT = 1024;\n    localparam int BIT_WAIT   = 512;\n"
    expect_equal [datasheet::waits $sheetDir/trim.sv] {FIRST_WAIT 1024 BIT_WAIT 512}
    write_file $sheetDir/trim.sv "    localparam int FIRST_WAIT = 1024;\n"
    expect_error "*has no BIT_WAIT" {datasheet::waits $sheetDir/trim.sv}
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
check "a corner's run folders are its own, never a sample's, in either order" {
    set names {tt_dvdd_1.8_sample_1 tt_dvdd_1.8 slow_cold_dvdd_1.8 tt_vout_1.0}
    expect_equal [datasheet::folders $names tt] {tt_dvdd_1.8 tt_vout_1.0}
    expect_equal [datasheet::folders [lreverse $names] tt] {tt_dvdd_1.8 tt_vout_1.0}
    expect_equal [datasheet::folders {tt fast_hot} tt] tt
    expect_error "no run folder for fast_hot" {datasheet::folders $names fast_hot}
    expect_error "*wake is missing" {datasheet::runs $sheetDir/wake tt}
}

check "a bench that runs once a corner must hold one folder for it" {
    file mkdir $sheetDir/drift/tt $sheetDir/drift/tt_sample_1 $sheetDir/drift/fast_hot_a $sheetDir/drift/fast_hot_b
    expect_equal [datasheet::run $sheetDir/drift tt] $sheetDir/drift/tt
    expect_error "*2 run folders for fast_hot, not one" {datasheet::run $sheetDir/drift fast_hot}
    expect_error "*no run folder for slow_cold" {datasheet::run $sheetDir/drift slow_cold}
}

check "CLK cycles are given in us at 20 MHz" {
    expect_equal [datasheet::microseconds 1024] 51.2
    expect_equal [datasheet::microseconds 4096] 204.8
}

# ----------------------------------------------------------------------------
# Trim bench and model curve
# ----------------------------------------------------------------------------
set parameters [dict create vref 0.5 f_clk 20e6 cb 10e-12 c_zero 1.8e-12 \
    c_bit0 10e-15 c_bit1 20e-15 c_bit2 40e-15 c_bit3 80e-15 c_bit4 160e-15 \
    c_bit5 320e-15 c_bit6 640e-15 c_half 5e-15 gain 1.0 ripple 0.001 \
    delay 2e-7 tau 1e-6 offset -1e-5 filter_tau 6e-7 r_trim 50000]

check "the model's curve is known at four codes, half unit in" {
    write_file $sheetDir/parameters.svh [model::header $parameters {stuck 0}]
    set curve [dict create {*}[datasheet::curve [datasheet::parameters $sheetDir/parameters.svh]]]
    expect_equal [dict size $curve] 128
    expect_near [dict get $curve 0] 9.772082 1e-5
    expect_near [dict get $curve 1] 9.830037 1e-5
    expect_near [dict get $curve 64] 13.556705 1e-5
    expect_near [dict get $curve 127] 17.423889 1e-5
}

check "a garbled or short parameter file fails" {
    expect_error "*parameters.svh is missing" {datasheet::parameters $sheetDir/none/parameters.svh}
    write_file $sheetDir/parameters.svh "[model::header $parameters]localparam real gain = ;\n"
    expect_error "*garbled line*" {datasheet::parameters $sheetDir/parameters.svh}
    write_file $sheetDir/parameters.svh [model::header $parameters]
    set text [regsub -line {^localparam real c_bit3 .*$} [read_file $sheetDir/parameters.svh] ""]
    write_file $sheetDir/parameters.svh $text
    expect_error "*c_bit3 is missing" {datasheet::parameters $sheetDir/parameters.svh}
}

check "the picked code and its transistor output come from the trim log" {
    write_file $sheetDir/command.log "gain = 1.03\ngain_code = 58\ncode = 58\nbest_code = 58\niout_ua = 10.0046\niout_error_pct = 0.0458\n"
    expect_equal [datasheet::trimmed $sheetDir/command.log] {58 10.0046}
    write_file $sheetDir/command.log "code = 58\ncode = 59\niout_ua = 10.0046\n"
    expect_error "*printed twice" {datasheet::trimmed $sheetDir/command.log}
    write_file $sheetDir/command.log "code = 58\n"
    expect_error "*iout_ua missing*" {datasheet::trimmed $sheetDir/command.log}
}

# ----------------------------------------------------------------------------
# Wake, drift and supply data
# ----------------------------------------------------------------------------
# PD_N rises through half swing at 2.005 us, IOUT0 steps to 5 uA there
proc wake_file {path {columns {time pd_n iout0}}} {
    set text "$columns\n"
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 10e-9}]
        set pd [expr {$time > 2.0e-6 + 1e-12 ? 1.8 : 0.0}]
        set current [expr {$time > 2.0e-6 + 1e-12 ? 5e-6 : 0.0}]
        append text [format "%.6e %.3f %.6e\n" $time $pd $current]
    }
    write_file $path $text
}

check "the wake trace starts 1 us before release, in us and uA" {
    wake_file $sheetDir/wake.txt
    set trace [datasheet::wake_trace $sheetDir/wake.txt]
    expect_near [lindex $trace 0] -0.995 1e-6
    expect_near [lindex $trace 1] 0.0 1e-9
    expect_near [lindex $trace end-1] 1.995 1e-6
    expect_near [lindex $trace end] 5.0 1e-9
    set sparse [datasheet::wake_trace $sheetDir/wake.txt 10]
    expect_near [expr {[lindex $sparse 2] - [lindex $sparse 0]}] 0.1 1e-6
}

check "a wake file without PD_N or IOUT0 fails" {
    wake_file $sheetDir/wake.txt {time pd iout0}
    expect_error "*has no pd_n column" {datasheet::wake_trace $sheetDir/wake.txt}
    wake_file $sheetDir/wake.txt {time pd_n iout}
    expect_error "*has no iout0 column" {datasheet::wake_trace $sheetDir/wake.txt}
}

check "drift conditions carry their printed drift, in either order" {
    set cold " -40 C 1.62 V, output 0 at 0.2 V: 9.9905 uA\n"
    set hot " 105 C 1.98 V, output 2 at 1.0 V: 10.0447 uA\n"
    set log "run gain ended at the 4 us checkpoint\n${cold}run x ended\n${hot}code = 58\niout_drift_pct = -0.1405\niout_drift_pct = 0.4011\n"
    expect_equal [datasheet::drift $log] {{-40 1.62 0 0.2 9.9905 -0.1405} {105 1.98 2 1.0 10.0447 0.4011}}
    set log "${hot}${cold}iout_drift_pct = 0.4011\niout_drift_pct = -0.1405\n"
    expect_equal [datasheet::drift $log] {{105 1.98 2 1.0 10.0447 0.4011} {-40 1.62 0 0.2 9.9905 -0.1405}}
}

check "a drift log whose conditions and drifts disagree fails" {
    set cold " -40 C 1.62 V, output 0 at 0.2 V: 9.9905 uA\n"
    expect_error "*prints 1 conditions and 2 drifts" {datasheet::drift "${cold}iout_drift_pct = 1\niout_drift_pct = 2\n"}
    expect_error "*prints 0 conditions*" {datasheet::drift "code = 58\n"}
    expect_error "*garbled figure*" {datasheet::drift "${cold}iout_drift_pct = nan%\n"}
}

check "drift plot data runs from cold to hot, lower AVDD first, in either order" {
    set points {{105 1.98 2 1.0 10.04 0.40} {-40 1.62 0 0.2 9.99 -0.14} {105 1.62 0 0.2 10.03 0.23} {-40 1.98 2 1.0 10.05 0.43}}
    set expected "-40 -0.14 7\n105 0.23 7\n\n\n-40 0.43 5\n105 0.40 5\n\n\n"
    expect_equal [datasheet::drift_data $points] [list 2 $expected]
    expect_equal [datasheet::drift_data [lreverse $points]] [list 2 $expected]
}

check "the sweep is output 0 in % p-p for 100 mV of AVDD" {
    write_file $sheetDir/sweep.txt " frequency magnitude0 magnitude1\n 1.0e4 1.0e-6 3.0e-6\n 1.0e5 -2.0e-6 3.0e-6\n"
    write_file $sheetDir/sweep.log "No. of Data Rows : 1\nidc0_ua = 10.0\nidc1_ua = 5.0\n"
    set curve [datasheet::sweep $sheetDir/sweep.txt $sheetDir/sweep.log]
    expect_equal [llength $curve] 4
    expect_near [lindex $curve 0] 1e4 1e-6
    expect_near [lindex $curve 1] 1.0 1e-9
    expect_near [lindex $curve 3] 2.0 1e-9
}

check "a sweep without output 0's current or magnitude fails" {
    write_file $sheetDir/sweep.txt " frequency magnitude0\n 1.0e4 1.0e-6\n 1.0e5 2.0e-6\n"
    write_file $sheetDir/sweep.log "idc1_ua = 10.0\n"
    expect_error "*prints no current of output 0" {datasheet::sweep $sheetDir/sweep.txt $sheetDir/sweep.log}
    write_file $sheetDir/sweep.log "idc0_ua = 0\n"
    expect_error "*prints no current of output 0" {datasheet::sweep $sheetDir/sweep.txt $sheetDir/sweep.log}
    write_file $sheetDir/sweep.log "idc0_ua = 10\n"
    write_file $sheetDir/sweep.txt " frequency magnitude1\n 1.0e4 1.0e-6\n 1.0e5 2.0e-6\n"
    expect_error "*has no magnitude0 column" {datasheet::sweep $sheetDir/sweep.txt $sheetDir/sweep.log}
}

check "clocked supply points are read as printed, and none fails" {
    set log "sweep, output 0: 0.623% p-p at 502 kHz\n1e+07 Hz, output 0: 1.160% p-p\n1e+07 Hz, output 1: 1.172% p-p\n2e+07 Hz, output 0: 1.083% p-p\nripple_pct = 0.6231\n"
    expect_equal [datasheet::clocked $log] {{1e+07 0 1.160} {1e+07 1 1.172} {2e+07 0 1.083}}
    expect_error "*no clocked point" {datasheet::clocked "sweep, output 0: 0.623% p-p at 502 kHz\n"}
    expect_error "*garbled point*" {datasheet::clocked "1e+07 Hz, output 0: n/a% p-p\n"}
}

# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------
check "a checkout with no sign-off run fails on its table" {
    file mkdir $sheetDir/empty
    expect_error "*etamir/spec/table.md is missing" {datasheet::generate $sheetDir/empty}
}

check "large numbers are grouped by thousands" {
    expect_equal [datasheet::grouped 11349.2505] 11,349
    expect_equal [datasheet::grouped 1234567] 1,234,567
    expect_equal [datasheet::grouped 999] 999
}
