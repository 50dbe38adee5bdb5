# ============================================================================
# test_datasheet.tcl    Datasheet inputs, worst figures and model curve
# ============================================================================

source [file join [file dirname [info script]] .. scripts datasheet.tcl]

set sheetDir [file join [pwd] build tests datasheet]
file delete -force $sheetDir
file mkdir $sheetDir

set valuesHeader "row,where,value,unit,netlist\n"
set tableHeader "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

# Two rows of a core configuration, as the limits file and the run give them
proc sample_config {} {
    set specs [list \
        [dict create name output_corners figure main.iout_ua min 7.5 max 12.5 unit uA \
            about "every output at code 64"] \
        [dict create name phase_margin figure stab.phase_margin_deg min 55 unit deg \
            about "current loop, both ends of the trim range"]]
    set benches [list \
        [dict create name main command "tclsh benches/main.tcl" cell {etamir_clkgen etamir_scres}] \
        [dict create name stab command "tclsh benches/stab.tcl" cell {etamir_ota etamir_mirror}]]
    set cells [list [dict create name etamir_scres layout build/layout/etamir_scres.gds]]
    return [dict create top {} spec $specs bench $benches cell $cells corner {}]
}

proc table_line {about limit worst unit} {
    return "| $about | $limit | $worst | $unit | tt | $worst | $worst | met on the schematic |\n"
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
check "a configuration is read with its include, arrays and inline tables" {
    write_file $sheetDir/limits.toml {kind = "models"
[[corner]]
name   = "tt"
params = {dvdd = 1.8, note = "a # in a string"}

[[spec]]
name = "gain"     # trailing comment
min  = -1.5
}
    write_file $sheetDir/top.toml "include = \"[file join $sheetDir limits.toml]\"
\[library\]
cells = \[\"a\", \"b\",
         \"c\"\]

\[\[bench\]\]
name = \"main\"
cell = \[\"a\",
        \"b\"\]
"
    set config [datasheet::config $sheetDir/top.toml]
    set corner [lindex [dict get $config corner] 0]
    expect_equal [dict get $corner params] {dvdd 1.8 note {a # in a string}}
    expect_equal [dict get [lindex [dict get $config spec] 0] min] -1.5
    expect_equal [dict get [lindex [dict get $config bench] 0] cell] {a b}
}

check "a garbled configuration line fails" {
    write_file $sheetDir/bad.toml "\[\[spec\]\]\nname \"gain\"\n"
    expect_error "*not a key and value*" {datasheet::read_toml $sheetDir/bad.toml}
    write_file $sheetDir/bad.toml "\[\[spec\]\]\nmin = 1.2.x\n"
    expect_error "*not a number*" {datasheet::read_toml $sheetDir/bad.toml}
    write_file $sheetDir/bad.toml "cells = \[\"a\",\n"
    expect_error "*ends inside a value*" {datasheet::read_toml $sheetDir/bad.toml}
}

# ----------------------------------------------------------------------------
# Values and table
# ----------------------------------------------------------------------------
check "a values file is read, quoted fields included" {
    write_file $sheetDir/values.csv "${valuesHeader}output_corners,tt,10.015,uA,schematic\ncomparator_offset,\"tt, sigma of 30 samples\",0.385,mV,schematic\n"
    set values [datasheet::read_values $sheetDir/values.csv]
    expect_equal [llength $values] 2
    expect_equal [dict get [lindex $values 1] where] "tt, sigma of 30 samples"
    expect_equal [dict get [lindex $values 1] value] 0.385
}

check "a missing or garbled values file fails" {
    expect_error "*is missing*" {datasheet::read_values $sheetDir/absent.csv}
    write_file $sheetDir/bad.csv "row,where,value\noutput_corners,tt,10.0\n"
    expect_error "*header*" {datasheet::read_values $sheetDir/bad.csv}
    write_file $sheetDir/bad.csv "${valuesHeader}output_corners,tt,ten,uA,schematic\n"
    expect_error "*garbled*" {datasheet::read_values $sheetDir/bad.csv}
    write_file $sheetDir/bad.csv "${valuesHeader}output_corners,tt,10.0,uA\n"
    expect_error "*4 fields*" {datasheet::read_values $sheetDir/bad.csv}
    write_file $sheetDir/bad.csv "${valuesHeader}output_corners,\"tt,10.0,uA,schematic\n"
    expect_error "*unterminated*" {datasheet::read_values $sheetDir/bad.csv}
}

check "a missing or garbled table fails" {
    expect_error "*is missing*" {datasheet::read_table $sheetDir/absent.md}
    write_file $sheetDir/bad.md "| Row | Limit |\n|---|---|\n"
    expect_error "*columns*" {datasheet::read_table $sheetDir/bad.md}
    write_file $sheetDir/bad.md "${tableHeader}| every output at code 64 | 7.5 | 10 |\n"
    expect_error "*3 cells*" {datasheet::read_table $sheetDir/bad.md}
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
check "a known row gives its known table line" {
    write_file $sheetDir/values.csv "${valuesHeader}output_corners,tt,10.015,uA,schematic\noutput_corners,slow_cold,11.542,uA,schematic\noutput_corners,fast_hot,8.6227,uA,schematic\nphase_margin,fast_hot code=0,69.33,deg,schematic\nphase_margin,tt code=0,72.9,deg,schematic\n"
    write_file $sheetDir/table.md "$tableHeader[table_line {every output at code 64} {at least 7.5, at most 12.5} 11.542 uA][table_line {current loop, both ends of the trim range} {at least 55} 69.33 deg]"
    set rows [datasheet::rows etamir [sample_config] [datasheet::read_table $sheetDir/table.md] \
        [datasheet::read_values $sheetDir/values.csv] {}]
    expect_equal [datasheet::row_cells [lindex $rows 0]] \
        {{every output at code 64} {7.5 to 12.5} 11.542 uA slow_cold {schematic, extracted array} met}
    expect_equal [datasheet::row_cells [lindex $rows 1]] \
        {{current loop, both ends of the trim range} {at least 55} 69.33 deg {fast_hot code=0} schematic met}
    set table [datasheet::list_table {Row Limit} [list [lrange [datasheet::row_cells [lindex $rows 1]] 0 1]]]
    expect_equal $table ".. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Limit\n   * - current loop, both ends of the trim range\n     - at least 55\n"
}

check "the worst of two limits is the least margin, in either order" {
    set spec [dict create name output_corners min 7.5 max 12.5]
    expect_equal [datasheet::worst $spec {8.6227 11.542}] 1
    expect_equal [datasheet::worst $spec {11.542 8.6227}] 0
    expect_equal [datasheet::worst $spec {7.6 12.0}] 0
    expect_equal [datasheet::worst $spec {12.0 7.6}] 1
}

check "the worst of a lone limit is the far end, in either order" {
    set high [dict create name ripple max 2.0]
    expect_equal [datasheet::worst $high {0.5 0.7}] 1
    expect_equal [datasheet::worst $high {0.7 0.5}] 0
    set low [dict create name phase_margin min 55]
    expect_equal [datasheet::worst $low {83.8 69.33}] 1
    expect_equal [datasheet::worst $low {69.33 83.8}] 0
    expect_error "*no limit*" {datasheet::worst [dict create name loose] {1 2}}
}

check "a missed row shows as missed" {
    write_file $sheetDir/values.csv "${valuesHeader}output_corners,tt,10.0,uA,schematic\noutput_corners,fast_hot,7.0,uA,schematic\nphase_margin,tt code=0,72.9,deg,schematic\n"
    write_file $sheetDir/table.md "$tableHeader[table_line {every output at code 64} {at least 7.5, at most 12.5} 7.0 uA][table_line {current loop, both ends of the trim range} {at least 55} 72.9 deg]"
    set rows [datasheet::rows etamir [sample_config] [datasheet::read_table $sheetDir/table.md] \
        [datasheet::read_values $sheetDir/values.csv] {}]
    expect_equal [dict get [lindex $rows 0] status] missed
    expect_equal [dict get [lindex $rows 0] where] fast_hot
}

check "a table that disagrees with the values fails" {
    write_file $sheetDir/values.csv "${valuesHeader}output_corners,tt,10.015,uA,schematic\noutput_corners,slow_cold,11.542,uA,schematic\nphase_margin,tt code=0,72.9,deg,schematic\n"
    write_file $sheetDir/table.md "$tableHeader[table_line {every output at code 64} {at least 7.5, at most 12.5} 10.015 uA][table_line {current loop, both ends of the trim range} {at least 55} 72.9 deg]"
    expect_error "*worst at 11.542*" {datasheet::rows etamir [sample_config] \
        [datasheet::read_table $sheetDir/table.md] [datasheet::read_values $sheetDir/values.csv] {}}
    write_file $sheetDir/table.md "$tableHeader[table_line {every output at code 64} {at least 7.5, at most 12.5} 11.542 uA]"
    expect_error "*1 rows*" {datasheet::rows etamir [sample_config] \
        [datasheet::read_table $sheetDir/table.md] [datasheet::read_values $sheetDir/values.csv] {}}
}

check "a row with no figure must be pending, and then shows as unmet" {
    write_file $sheetDir/values.csv "${valuesHeader}output_corners,tt,10.015,uA,schematic\n"
    write_file $sheetDir/table.md "$tableHeader[table_line {every output at code 64} {at least 7.5, at most 12.5} 10.015 uA]| current loop, both ends of the trim range | at least 55 |  | deg |  |  |  | not measured |\n"
    set table [datasheet::read_table $sheetDir/table.md]
    set values [datasheet::read_values $sheetDir/values.csv]
    expect_error "*no figure and is not pending*" {datasheet::rows etamir [sample_config] $table $values {}}
    set pending [dict create etamir:spec:phase_margin "the loop is not built yet"]
    set rows [datasheet::rows etamir [sample_config] $table $values $pending]
    expect_equal [dict get [lindex $rows 1] status] unmet
    expect_equal [dict get [lindex $rows 1] reason] "the loop is not built yet"
    expect_equal [dict get [lindex $rows 1] figure] ""
}

check "pending lines are read, and a line with no reason fails" {
    write_file $sheetDir/pending "etamir:spec:model_agreement    the model is not built yet\n\nmodel   the model is not built\n"
    set pending [datasheet::read_pending $sheetDir/pending]
    expect_equal [datasheet::pending_reason $pending etamir model_agreement] "the model is not built yet"
    expect_equal [datasheet::pending_reason $pending etamir drift] ""
    expect_equal [dict get $pending model] "the model is not built"
    write_file $sheetDir/pending "etamir:spec:drift\n"
    expect_error "*no reason*" {datasheet::read_pending $sheetDir/pending}
}

check "a row's source follows its bench" {
    set config [sample_config]
    set spec [dict create name x figure main.iout_ua]
    expect_equal [datasheet::source $config $spec schematic] "schematic, extracted array"
    dict set spec figure stab.phase_margin_deg
    expect_equal [datasheet::source $config $spec schematic] schematic
    expect_equal [datasheet::source $config $spec layout] extracted
    dict set spec figure trim.model_error_pct
    expect_equal [datasheet::source $config $spec schematic] model
    dict set config cell {}
    dict set spec figure main.iout_ua
    expect_equal [datasheet::source $config $spec schematic] schematic
}

# ----------------------------------------------------------------------------
# Logs of the bench runs
# ----------------------------------------------------------------------------
check "figures of a log are read in order, garbled ones fail" {
    write_file $sheetDir/command.log "sweep, output 0: 0.614% p-p\ncode = 63\nripple_pct = 0.6\nripple_pct = 1.2\n"
    set figures [datasheet::log_figures $sheetDir/command.log]
    expect_equal [dict get $figures ripple_pct] {0.6 1.2}
    expect_equal [datasheet::figure $figures code 1 log] 63
    expect_error "*printed ripple_pct 2 times, not 4*" {datasheet::figure $figures ripple_pct 4 log}
    expect_error "*printed no gain*" {datasheet::figure $figures gain 1 log}
    write_file $sheetDir/command.log "code = 6x3\n"
    expect_error "*reads '6x3'*" {datasheet::log_figures $sheetDir/command.log}
    expect_error "*is missing*" {datasheet::log_figures $sheetDir/absent.log}
}

check "drift figures map to their conditions in the bench's order" {
    set figures [dict create iout_drift_pct {1 2 3 4 5 6 7 8}]
    set points [datasheet::drift_points $figures log]
    expect_equal [lindex $points 0] {-40 1.62 0.2 1}
    expect_equal [lindex $points 3] {-40 1.98 1.0 4}
    expect_equal [lindex $points 6] {105 1.98 0.2 7}
    expect_error "*7 times, not 8*" {datasheet::drift_points [dict create iout_drift_pct {1 2 3 4 5 6 7}] log}
}

check "supply ripple takes the worst output of each group, in either order" {
    set figures [dict create ripple_pct {0.6 0.6 0.6 0.6 1.1 1.3 1.2 1.2 1.0 0.9 1.05 0.9}]
    set worst [datasheet::supply_worst $figures {10e6 20e6} log]
    expect_equal [dict get $worst sweep] 0.6
    expect_equal [dict get $worst 10e6] 1.3
    expect_equal [dict get $worst 20e6] 1.05
    set figures [dict create ripple_pct {0.6 0.6 0.6 0.6 1.3 1.1 1.2 1.2 0.9 1.05 1.0 0.9}]
    expect_equal [dict get [datasheet::supply_worst $figures {10e6 20e6} log] 10e6] 1.3
    expect_error "*12 times, not 8*" {datasheet::supply_worst $figures {10e3} log}
}

check "the sweep curve is output 0 in percent of its current" {
    write_file $sheetDir/sweep.txt " frequency magnitude0 magnitude1\n 1e4 1e-8 2e-8\n 1e5 5e-8 6e-8\n"
    write_file $sheetDir/sweep.log "idc0_ua = 10.0\nidc1_ua = 10.0\n"
    set curve [datasheet::sweep_curve $sheetDir/sweep.txt $sheetDir/sweep.log]
    expect_near [lindex $curve 1] 0.01 1e-9
    expect_near [lindex $curve 3] 0.05 1e-9
    write_file $sheetDir/sweep.log "idc1_ua = 10.0\n"
    expect_error "*printed no idc0_ua*" {datasheet::sweep_curve $sheetDir/sweep.txt $sheetDir/sweep.log}
}

check "noise takes the worst output and needs every output" {
    set figures [dict create noise_1k_pa {10.3 10.5 10.1 10.2} noise_10k_pa {7 7 7 7} \
        noise_100k_pa {9 9 9 9} noise_1k_1meg_na_rms {8.7 8.6 8.8 8.5} standin_share_pct 0.04]
    set worst [datasheet::noise_worst $figures log]
    expect_equal [dict get $worst noise_1k_pa] 10.5
    expect_equal [dict get $worst noise_1k_1meg_na_rms] 8.8
    dict set figures noise_10k_pa {7 7 7}
    expect_error "*3 times, not 4*" {datasheet::noise_worst $figures log}
}

check "a run folder is the corner's own, never a sample's" {
    set bench $sheetDir/trim
    file mkdir $bench/tt_dvdd_1.8 $bench/tt_dvdd_1.8_sample_1 $bench/slow_cold_dvdd_1.8
    expect_equal [file tail [datasheet::run_folder $bench tt]] tt_dvdd_1.8
    file mkdir $bench/wake/tt_vout_0.2 $bench/wake/tt_vout_1.0
    expect_equal [file tail [datasheet::run_folder $bench/wake tt _vout_1.0]] tt_vout_1.0
    expect_error "*2 run folders*" {datasheet::run_folder $bench/wake tt}
    expect_error "*0 run folders*" {datasheet::run_folder $bench fast_hot}
}

check "the array's area comes from the report, or is empty" {
    write_file $sheetDir/report.json "{\n \"figures\": {\n  \"etamir_scres.area_um2\": 13659.24,\n  \"etamir_scres.wiring_fF\": 651.6\n }\n}\n"
    expect_near [datasheet::report_area $sheetDir/report.json etamir_scres] 13659.24 1e-6
    write_file $sheetDir/report.json "{\n \"figures\": {\n  \"spec.half_unit\": 0.5\n }\n}\n"
    expect_equal [datasheet::report_area $sheetDir/report.json etamir_scres] ""
}

check "MIM plate area counts copies and continued lines" {
    set text "XCB A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=20 m=4 mult=4\nXCF a\n+ b sky130_fd_pr__cap_mim_m3_1 w=3 l=3\nXM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n"
    expect_near [datasheet::mim_area $text] 809.0 1e-9
    expect_error "*no l*" {datasheet::mim_area "XC a b sky130_fd_pr__cap_mim_m3_1 w=3\n"}
}

# ----------------------------------------------------------------------------
# Model curve
# ----------------------------------------------------------------------------
# A leaving bank carries half a sawtooth above node A's average:
# I = gain VREF f Cs / (2 (1 - Cs / (2 (CB + Cs))))
proc expected_current {gain cs cb} {
    return [expr {1e6 * $gain * 0.5 * 20e6 * $cs / (2.0 * (1.0 - $cs / (2.0 * ($cb + $cs))))}]
}

set modelParameters [dict create gain 0.98 c_zero_ff 1360 c_bit0_ff 10.1 c_bit1_ff 15.1 \
    c_bit2_ff 28.3 c_bit3_ff 60.2 c_bit4_ff 108 c_bit5_ff 219 c_bit6_ff 437 c_half_ff 5.1 cb_pf 10.0]

check "model current at known codes" {
    expect_near [datasheet::model_current $modelParameters 0 0] \
        [expected_current 0.98 1360e-15 10e-12] 1e-6
    expect_near [datasheet::model_current $modelParameters 64 1] \
        [expected_current 0.98 [expr {(1360 + 437 + 5.1) * 1e-15}] 10e-12] 1e-6
    expect_near [datasheet::model_current $modelParameters 1 0] \
        [expected_current 0.98 [expr {(1360 + 10.1) * 1e-15}] 10e-12] 1e-6
}

# The plan's design point: 1.844 pF a bank with CB of 10 pF gives 20 uA in
# the reference branch, 10 uA at each output
check "model current at the plan's design point" {
    set parameters [dict replace $modelParameters gain 1.0 c_zero_ff [expr {1844 - 437 - 5.1}]]
    expect_near [datasheet::model_current $parameters 64 1] 10.0 0.01
}

check "model current rises with the code and needs every parameter" {
    expect_equal [expr {[datasheet::model_current $modelParameters 127 1] > [datasheet::model_current $modelParameters 0 1]}] 1
    expect_error "*outside 0 to 127*" {datasheet::model_current $modelParameters 128 1}
    set figures [dict create]
    foreach {name value} $modelParameters {
        dict set figures $name [list $value]
    }
    expect_equal [datasheet::model_parameters $figures log] $modelParameters
    dict unset figures c_bit3_ff
    expect_error "*printed no c_bit3_ff*" {datasheet::model_parameters $figures log}
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
check "the document names its script, commit and date first" {
    set row [dict create name duty_shift about duty limit "-0.4 to 0.4" figure -0.029 unit % \
        where slow_cold source schematic status met stretch 0 reason ""]
    set rows [list $row [dict replace $row name wakeup figure 10.59 where "slow_cold vout=1.0"]]
    set facts [dict create commit abc1234 dated "2025-01-02 03:04 UTC" rows $rows arrayRows {} \
        pending {} config [dict create corner {}] searched {tt 63 slow_cold 31 fast_hot 104} \
        drifts [dict create tt {points {{-40 1.62 0.2 0.1}} tc 2} slow_cold {points {{-40 1.62 0.2 0.1}} tc 4} \
            fast_hot {points {{-40 1.62 0.2 0.1}} tc 11}] \
        supplies [dict create tt {sweep 0.6 10e6 1.1 20e6 1.0} slow_cold {sweep 0.8 10e6 1.3 20e6 1.2} \
            fast_hot {sweep 0.5 10e6 1.1 20e6 1.0}] slow 0.3 \
        noises [dict create tt {noise_1k_pa 10 noise_10k_pa 7 noise_100k_pa 10 noise_1k_1meg_na_rms 8.8} \
            slow_cold {noise_1k_pa 11 noise_10k_pa 8 noise_100k_pa 11 noise_1k_1meg_na_rms 9.2} \
            fast_hot {noise_1k_pa 9 noise_10k_pa 7 noise_100k_pa 9 noise_1k_1meg_na_rms 8.0}] \
        noiseRun run wakes {} width 176.75 height 77.28 area 13659.24 areaSource report \
        otherMim 17275 cbMim 4956 plots plots codeplot 0]
    set text [datasheet::document $facts]
    set lines [split $text "\n"]
    expect_equal [lindex $lines 1] ".. datasheet.rst    Etamir datasheet, generated from the sign-off run"
    expect_equal [lindex $lines 3] ".. Generated by scripts/datasheet.tcl from the sign-off run of commit abc1234,"
    expect_equal [lindex $lines 4] ".. values file dated 2025-01-02 03:04 UTC. Edit the script, not this file."
    foreach phrase {"at most 0.029% between" "13,659 um^2" "is not drawn, because" "63 at tt, 31 at slow_cold, 104 at fast_hot"} {
        if {[string first $phrase $text] < 0} {
            error "document lacks '$phrase'"
        }
    }
}

check "options take values and refuse unknown ones" {
    set options [datasheet::options {--build /tmp/b --no-code-plot}]
    expect_equal [dict get $options build] /tmp/b
    expect_equal [dict get $options codeplot] 0
    expect_equal [dict get $options output] doc/datasheet.rst
    expect_error "*unknown option --bogus*" {datasheet::options {--bogus}}
    expect_error "*needs a value*" {datasheet::options {--build}}
}

check "large numbers are grouped by thousands" {
    expect_equal [datasheet::grouped 13659.24] 13,659
    expect_equal [datasheet::grouped 1234567] 1,234,567
    expect_equal [datasheet::grouped 512] 512
}
