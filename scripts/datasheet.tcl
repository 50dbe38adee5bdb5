#!/usr/bin/env tclsh
# ============================================================================
# datasheet.tcl    Etamir datasheet from a whole sign-off run
# ============================================================================

package require json
package require csv

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt slow_cold fast_hot}
    variable clock 20e6
    variable swing 0.1
    variable columns {Row Limit Worst Unit Where Least Greatest Status}
    variable colours {tt "#1f5fa8" slow_cold "#2a8a3e" fast_hot "#c0392b"}
    variable terminal "set terminal pngcairo noenhanced size 640,400 font 'sans,10'"
}
source [file join $datasheet::root scripts wake.tcl]
source [file join $datasheet::root scripts model.tcl]

# ----------------------------------------------------------------------------
# Sign-off outputs
# ----------------------------------------------------------------------------
proc datasheet::text {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# spec/table.md as a list of rows, each a list of its cells as written
proc datasheet::table {path} {
    variable columns
    set lines [split [string trim [datasheet::text $path]] "\n"]
    if {[datasheet::cells [lindex $lines 0]] ne $columns} {
        error "$path does not start with the columns $columns"
    }
    if {![regexp {^\|(\s*-+\s*\|)+$} [lindex $lines 1]]} {
        error "$path has no rule under its header"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [datasheet::cells $line]
        if {[llength $cells] != [llength $columns]} {
            error "$path has a row of [llength $cells] cells: $line"
        }
        lappend rows $cells
    }
    if {$rows eq ""} {
        error "$path holds no row"
    }
    return $rows
}

proc datasheet::cells {line} {
    if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
        error "table line is not framed by bars: $line"
    }
    return [lmap cell [split $inner |] {string trim $cell}]
}

# spec/values.csv as a list of dicts with row, where, value, unit, netlist
proc datasheet::values {path} {
    set lines [split [string trim [datasheet::text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        lassign $fields row where value unit netlist
        if {[llength $fields] != 5 || ![string is double -strict $value]} {
            error "$path has a garbled line: $line"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# Lines of values.csv for the given rows, in file order
proc datasheet::values_of {values rows} {
    set found [lmap entry $values {
        if {[dict get $entry row] ni $rows} continue
        set entry
    }]
    set names [lmap entry $found {dict get $entry row}]
    foreach row $rows {
        if {$row ni $names} {
            error "values.csv holds no line of row $row"
        }
    }
    return $found
}

# report.json as a dict, with the keys that the datasheet quotes
proc datasheet::report {path} {
    set text [datasheet::text $path]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {name verdict not_run figures checks} {
        if {[catch {dict exists $report $key} present] || !$present} {
            error "$path has no $key"
        }
    }
    return $report
}

proc datasheet::figure {report name} {
    set figures [dict get $report figures]
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "report of [dict get $report name] has no figure $name"
    }
    return [dict get $figures $name]
}

# Text of the items of one check of a report
proc datasheet::items {report check} {
    if {![dict exists $report checks $check items]} {
        error "report of [dict get $report name] has no $check check"
    }
    return [lmap item [dict get $report checks $check items] {dict get $item text}]
}

# Rows of a table whose status is not met
proc datasheet::unmet {rows} {
    return [lmap row $rows {
        if {[regexp {^met\M} [lindex $row end]]} continue
        set row
    }]
}

# signoff/pending as a list of key and reason, as written
proc datasheet::pending {path} {
    set entries {}
    foreach line [split [datasheet::text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path has a line with no reason: $line"
        }
        lappend entries [list $key $reason]
    }
    return $entries
}

# Commit of a checkout and whether its tree differs from it
proc datasheet::revision {checkout} {
    if {[catch {exec git -C $checkout rev-parse --short HEAD} commit]} {
        error "$checkout is not a git checkout: $commit"
    }
    if {[catch {exec git -C $checkout status --porcelain} changes]} {
        error "git status failed in $checkout: $changes"
    }
    return [list $commit [expr {$changes ne ""}]]
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
# doc/full_trim.txt as a dict, its generator's comment line under the key
# generator
proc datasheet::full_trim {path} {
    set lines [split [string trim [datasheet::text $path]] "\n"]
    if {![regexp {^#\s*(generated by .+)$} [lindex $lines 0] -> generator]} {
        error "$path does not name its generator on its first line"
    }
    set record [dict create generator $generator]
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^([a-z_][a-z0-9_]*)\s*=\s*(\S.*)$} $line -> name value]} {
            error "$path has a garbled line: $line"
        }
        if {[dict exists $record $name]} {
            error "$path gives $name twice"
        }
        dict set record $name $value
    }
    foreach name {commit corner code iout_ua error_pct model_code cpu_minutes verdict run} {
        if {![dict exists $record $name]} {
            error "$path has no $name"
        }
    }
    foreach name {code model_code} {
        if {![string is integer -strict [dict get $record $name]]} {
            error "$path: $name reads '[dict get $record $name]', not a code"
        }
    }
    foreach name {iout_ua error_pct cpu_minutes} {
        if {![string is double -strict [dict get $record $name]]} {
            error "$path: $name reads '[dict get $record $name]', not a number"
        }
    }
    if {[dict get $record verdict] ni {pass fail}} {
        error "$path: verdict reads '[dict get $record verdict]', not pass or fail"
    }
    return $record
}

# The RTL's waits in CLK cycles, as a dict of FIRST_WAIT and BIT_WAIT
proc datasheet::waits {path} {
    set text [datasheet::text $path]
    set waits [dict create]
    foreach name {FIRST_WAIT BIT_WAIT} {
        if {![regexp "localparam\\s+int\\s+$name\\s*=\\s*(\\d+)\\s*;" $text -> cycles]} {
            error "$path has no $name"
        }
        dict set waits $name $cycles
    }
    return $waits
}

# Run folder of a bench at each nominal corner, never a mismatch sample's.
# Folder names after the corner may change, so any suffix is taken.
proc datasheet::folders {names corner} {
    set found [lsort [lmap name $names {
        if {$name ne $corner && ![string match ${corner}_* $name]} continue
        if {[string match *_sample_* $name]} continue
        set name
    }]]
    if {$found eq ""} {
        error "no run folder for $corner"
    }
    return $found
}

proc datasheet::runs {bench corner} {
    if {![file isdirectory $bench]} {
        error "$bench is missing"
    }
    set names [lmap path [glob -nocomplain -types d -directory $bench *] {file tail $path}]
    if {[catch {datasheet::folders $names $corner} found]} {
        error "$bench: $found"
    }
    return [lmap name $found {file join $bench $name}]
}

# The one run folder of a bench that runs once a corner
proc datasheet::run {bench corner} {
    set found [datasheet::runs $bench $corner]
    if {[llength $found] != 1} {
        error "$bench holds [llength $found] run folders for $corner, not one"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Trim bench
# ----------------------------------------------------------------------------
# parameters.svh as the model's parameter dict
proc datasheet::parameters {path} {
    set parameters [dict create]
    foreach line [split [datasheet::text $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*localparam\s+(real|int)\s+(\w+)\s*=\s*(\S+)\s*;\s*$} $line -> type name value]} {
            error "$path has a garbled line: $line"
        }
        if {$type eq "real"} {
            dict set parameters $name $value
        }
    }
    if {[catch {model::check $parameters} message]} {
        error "$path: $message"
    }
    return $parameters
}

# Output against code with the half unit in, in uA
proc datasheet::curve {parameters} {
    set points {}
    for {set code 0} {$code < 128} {incr code} {
        lappend points $code [expr {1e6 * [model::current $parameters $code 1]}]
    }
    return $points
}

# Picked code and output 0 on the transistors from a trim run's log
proc datasheet::trimmed {path} {
    set text [datasheet::text $path]
    if {[catch {model::figures $text {code iout_ua} {code}} found]} {
        error "$path: $found"
    }
    return [list [dict get $found code] [dict get $found iout_ua]]
}

# ----------------------------------------------------------------------------
# Wake, drift and supply benches
# ----------------------------------------------------------------------------
# IOUT0 of a wake run from 1 us before release, every stride-th sample, as
# pairs of time after release in us and current in uA
proc datasheet::wake_trace {path {stride 1}} {
    set columns [waveform::read $path]
    foreach name {pd_n iout0} {
        if {![dict exists $columns $name]} {
            error "$path has no $name column"
        }
    }
    set times [lindex [dict values $columns] 0]
    set release [release_time $times [dict get $columns pd_n]]
    set trace {}
    set index 0
    foreach time $times current [dict get $columns iout0] {
        if {$time >= $release - 1e-6 && $index % $stride == 0} {
            lappend trace [expr {1e6 * ($time - $release)}] [expr {1e6 * $current}]
        }
        incr index
    }
    return $trace
}

# The drift bench's printed conditions, each with its printed drift: a list
# of temperature, AVDD, output, output voltage, current in uA and drift in
# percent. The bench prints both in the same order.
proc datasheet::drift {text} {
    set conditions [regexp -all -inline -line \
        {^\s*(-?[0-9]+) C ([0-9.]+) V, output ([0-9]+) at ([0-9.]+) V: ([-0-9.eE+]+) uA\s*$} $text]
    set drifts [regexp -all -inline -line {^\s*iout_drift_pct\s*=\s*(\S+)\s*$} $text]
    set count [expr {[llength $conditions] / 6}]
    if {$count == 0 || $count != [llength $drifts] / 2} {
        error "drift log prints $count conditions and [expr {[llength $drifts] / 2}] drifts"
    }
    set points {}
    foreach {- temp avdd output vout current} $conditions {- drift} $drifts {
        if {![string is double -strict $current] || ![string is double -strict $drift]} {
            error "drift log has a garbled figure: $current uA, $drift%"
        }
        lappend points [list $temp $avdd $output $vout $current $drift]
    }
    return $points
}

# Output 0 of the averaged sweep in % p-p for the bench's AVDD ripple, as a
# list of frequency and percent
proc datasheet::sweep {sweepPath logPath} {
    variable swing
    set columns [waveform::read $sweepPath]
    if {![dict exists $columns magnitude0]} {
        error "$sweepPath has no magnitude0 column"
    }
    if {![regexp -line {^idc0_ua\s*=\s*(\S+)\s*$} [datasheet::text $logPath] -> current]
            || ![string is double -strict $current] || $current <= 0} {
        error "$logPath prints no current of output 0"
    }
    set curve {}
    foreach frequency [lindex [dict values $columns] 0] magnitude [dict get $columns magnitude0] {
        lappend curve $frequency [expr {100.0 * abs($magnitude) * $swing / ($current * 1e-6)}]
    }
    return $curve
}

# Clocked points of a supply run: frequency, output and % p-p as printed
proc datasheet::clocked {text} {
    set points {}
    foreach {- frequency output percent} [regexp -all -inline -line \
            {^\s*(\S+) Hz, output ([0-9]+): (\S+)% p-p\s*$} $text] {
        if {![string is double -strict $frequency] || ![string is double -strict $percent]} {
            error "supply log has a garbled point: $frequency Hz, $percent%"
        }
        lappend points [list $frequency $output $percent]
    }
    if {$points eq ""} {
        error "supply log prints no clocked point"
    }
    return $points
}

# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
proc datasheet::heading {title {mark =}} {
    return "$title\n[string repeat $mark [string length $title]]\n\n"
}

proc datasheet::list_table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [concat [list $header] $rows] {
        set lead "   * -"
        foreach cell $row {
            append text [string trimright "$lead $cell"] "\n"
            set lead "     -"
        }
    }
    return "$text\n"
}

proc datasheet::image {path alt} {
    return ".. image:: $path\n   :alt: $alt\n\n"
}

proc datasheet::value_rows {values} {
    return [lmap entry $values {
        lmap name {row where value unit netlist} {dict get $entry $name}
    }]
}

# CLK cycles in us at 20 MHz, to 0.1 us
proc datasheet::microseconds {cycles} {
    return [format %.1f [expr {$cycles / $datasheet::clock * 1e6}]]
}

# Whole number with thousands grouped by commas
proc datasheet::grouped {value} {
    set text [format %.0f $value]
    while {[regsub {^(-?[0-9]+)([0-9]{3})} $text {\1,\2} text]} {}
    return $text
}

# The one table row whose Row cell matches a pattern, for a figure quoted
# in the text
proc datasheet::row {rows pattern} {
    set found [lsearch -all -inline -glob -index 0 $rows $pattern]
    if {[llength $found] != 1} {
        error "table.md has [llength $found] rows like '$pattern', not one"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
proc datasheet::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc datasheet::gnuplot {work name script} {
    set path [file join $work $name.gp]
    datasheet::write $path "$datasheet::terminal\n$script"
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $name: $message"
    }
}

# Pairs as two columns, one pair a line
proc datasheet::columns {pairs} {
    set text ""
    foreach {x y} $pairs {
        append text "$x $y\n"
    }
    return $text
}

proc datasheet::plot_code {work png curves points} {
    variable colours
    set plots {}
    foreach corner [dict keys $curves] {
        datasheet::write $work/code_$corner.dat [datasheet::columns [dict get $curves $corner]]
        datasheet::write $work/picked_$corner.dat "[join [dict get $points $corner]]\n"
        set colour [dict get $colours $corner]
        lappend plots "'$work/code_$corner.dat' with lines lw 1.5 lc rgb '$colour' title '$corner, model'" \
            "'$work/picked_$corner.dat' with points pt 7 ps 1.2 lc rgb '$colour' title '$corner, transistors'"
    }
    datasheet::gnuplot $work code "set output '$png'
set xlabel 'trim code'
set ylabel 'IOUT0 (uA)'
set xrange \[0:127\]
set grid
set key bottom right
plot [join $plots ", \\\n    "]
"
}

proc datasheet::plot_wake {work png traces} {
    variable colours
    set plots {}
    dict for {run trace} $traces {
        lassign $trace corner label points
        set name [file tail $run]
        datasheet::write $work/wake_$name.dat [datasheet::columns $points]
        set dash [expr {[llength $plots] % 2 ? 2 : 1}]
        lappend plots "'$work/wake_$name.dat' with lines dt $dash lc rgb '[dict get $colours $corner]' title '$label'"
    }
    datasheet::gnuplot $work wake "set output '$png'
set xlabel 'time after PD_N rises (us)'
set ylabel 'IOUT0 (uA)'
set grid
set key bottom right
plot [join $plots ", \\\n    "]
"
}

# Drift points as gnuplot data: one index for each AVDD from the lowest,
# one block for each output, each block in rising temperature with the
# drift and a point type, round at the lowest output voltage, else square
proc datasheet::drift_data {points} {
    set supplies [lsort -real -unique [lmap point $points {lindex $point 1}]]
    set outputs [lsort -integer -unique [lmap point $points {lindex $point 2}]]
    set low [tcl::mathfunc::min {*}[lmap point $points {lindex $point 3}]]
    set text ""
    foreach avdd $supplies {
        foreach output $outputs {
            set block ""
            foreach point [lsort -index 0 -real $points] {
                lassign $point temp supply number vout current drift
                if {$supply == $avdd && $number == $output} {
                    append block "$temp $drift [expr {$vout == $low ? 7 : 5}]\n"
                }
            }
            if {$block ne ""} {
                append text "$block\n"
            }
        }
        append text "\n"
    }
    return [list [llength $supplies] $text]
}

# Lines from -40 to 105 C for each AVDD and output, dashed at the higher
# AVDD
proc datasheet::plot_drift {work png drifts} {
    variable colours
    set plots {}
    dict for {corner points} $drifts {
        lassign [datasheet::drift_data $points] supplies text
        datasheet::write $work/drift_$corner.dat $text
        for {set index 0} {$index < $supplies} {incr index} {
            set title [expr {$index ? "notitle" : "title '$corner'"}]
            lappend plots "'$work/drift_$corner.dat' index $index using 1:2:3 with linespoints pt variable dt [expr {$index + 1}] lc rgb '[dict get $colours $corner]' $title"
        }
    }
    datasheet::gnuplot $work drift "set output '$png'
set xlabel 'temperature (C)'
set ylabel 'IOUT0 to IOUT3 against 27 C, 1.8 V, 0.5 V (%)'
set xrange \[-50:115\]
set grid
set key below horizontal
plot [join $plots ", \\\n    "]
"
}

proc datasheet::plot_supply {work png sweeps clocked} {
    variable colours
    set plots {}
    foreach corner [dict keys $sweeps] {
        set colour [dict get $colours $corner]
        datasheet::write $work/sweep_$corner.dat [datasheet::columns [dict get $sweeps $corner]]
        set text ""
        foreach point [dict get $clocked $corner] {
            lassign $point frequency output percent
            if {$output == 0} {
                append text "$frequency $percent\n"
            }
        }
        datasheet::write $work/clocked_$corner.dat $text
        lappend plots "'$work/sweep_$corner.dat' with lines lw 1.5 lc rgb '$colour' title '$corner, averaged loop'" \
            "'$work/clocked_$corner.dat' with points pt 5 ps 1.2 lc rgb '$colour' title '$corner, clocked core'"
    }
    datasheet::gnuplot $work supply "set output '$png'
set logscale x
set format x '%.0s%c'
set xlabel 'AVDD ripple frequency (Hz)'
set ylabel 'IOUT0 ripple for 100 mV p-p of AVDD (% p-p)'
set xrange \[5e3:4e7\]
set yrange \[0:*\]
set grid
set key top left
plot [join $plots ", \\\n    "]
"
}

# The array's picture and its size in um, from the built GDS
proc datasheet::layout {gds png} {
    if {![file exists $gds]} {
        error "$gds is missing, run make layout"
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE does not name KLayout's Python"
    }
    set script [file join $datasheet::root layout etamir_scres_png.py]
    if {[catch {exec $::env(PYTHON_EXE) $script $gds $png 2>@1} output]} {
        error "layout picture failed: $output"
    }
    if {![regexp -line {^width_um = (\S+)$} $output -> width]
            || ![regexp -line {^height_um = (\S+)$} $output -> height]} {
        error "layout picture printed no size: $output"
    }
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
proc datasheet::document {facts} {
    dict with facts {}
    set tree [expr {$dirty ? "whose tree differed from that commit" : "whose tree was clean"}]
    set duty [datasheet::row $rows "*CLK duty*"]
    set wake [datasheet::row $rows "power-down release*"]
    set drift [datasheet::row $rows "code held*"]
    set box [datasheet::row $rows "*box method*"]
    set supply [datasheet::row $rows "*AVDD ripple*"]
    set cycles [expr {[dict get $waits FIRST_WAIT] + 6 * [dict get $waits BIT_WAIT]}]

    set text ".. Generated by scripts/datasheet.tcl from the sign-off run in a checkout of commit $commit, $tree. Edit the script, not this file.
.. ===========================================================================
.. datasheet.rst    Etamir datasheet
.. ===========================================================================

================
Etamir datasheet
================

"
    # Design
    append text [datasheet::heading "1 Design"] \
"Etamir is a 10 uA bias current reference macro for SKY130 whose current is set by a capacitor and a clock instead of a poly resistor. A switched-capacitor resistor of two equal banks sits at node A. A toggle stage divides CLK by two on its rising edges, and each bank in turn joins node A for one whole CLK period while the other is grounded. An error amplifier holds node A at VREF by driving the gate line of a cascoded PMOS mirror tree, whose 20 uA reference branch carries the current that the banks take away, and each of the four outputs copies half of it.

::

    Iout = VREF * Cs * f / (2 (1 - Cs / (2 (CB + Cs))))

Cs is the capacitance of one bank at the trim code, f the CLK frequency and CB the 10 pF shunt capacitor at node A. A StrongARM comparator and a successive-approximation search set the 7-bit capacitor code of both banks against a 50 kOhm resistor at IOUT0 (section 5).

The macro contains the following blocks.

" [datasheet::list_table {Block Function} {
        {etamir_clkgen {Toggle stage on CLK rising edges, series-phase drivers, grounding phases with non-overlap gaps, power-down}}
        {etamir_scres {Two banks, each with fixed plates and a 7-bit array of identical MIM unit cells, every cell with its own series and grounding switch, and a half unit}}
        {etamir_ota {PMOS-input two-stage Miller OTA with a PMOS driver from AVDD and a wake-up boost}}
        {etamir_mirror {Reference branch, four cascoded outputs, cascode bias and power-down}}
        {etamir_comparator {PMOS-input StrongARM with an output latch, behind two identical RC filters}}
        {{etamir_levelup, etamir_leveldown} {DVDD to AVDD and AVDD to DVDD level shifters}}
        {etamir_trim {Successive-approximation search in SystemVerilog (rtl/etamir_trim.sv), DVDD}}
    }] \
"The array etamir_scres is drawn in Magic, and every testbench of the core simulates its extracted netlist in place of its schematic. Every other block is simulated as its schematic with junction areas and estimated wire loads, which is why the sign-off reports the core's rows as met on the schematic. The sign-off's checks of the drawn array reported the following.

" [datasheet::list_table {Check Result} [list \
        [list DRC [join [datasheet::items $arrayReport drc] {, }]] \
        [list LVS [join [datasheet::items $arrayReport lvs] {, }]] \
        [list Extraction [join [datasheet::items $arrayReport pex] {, }]]]]

    # Pins
    append text [datasheet::heading "2 Pins"] \
"The macro has the following pins. Digital pins are at DVDD level, and the core shifts them to AVDD where a PMOS gate sees them.

" [datasheet::list_table {Pin Direction Description} {
        {AVDD supply {Analog supply, 1.62 to 1.98 V}}
        {DVDD supply {Trim logic supply, 1.8 V, taken as 1.62 to 1.98 V and independent of AVDD}}
        {VSS supply {Common ground, one substrate connection}}
        {VREF input {0.5 V reference, high impedance (OTA gate and comparator filter)}}
        {CLK input {20 MHz clock, whose rising edges alone time the switched resistor}}
        {PD_N input {Power-down, active low, which also resets the trim logic}}
        {TRIM_WORD[6:0] input {Code applied while TRIM_START is low}}
        {TRIM_START input {High runs one search, low returns to TRIM_WORD}}
        {TRIM_DONE output {High when the search has finished, while TRIM_START stays high}}
        {TRIM_CODE[6:0] output {Code now applied, read back for fusing}}
        {{IOUT0 to IOUT3} output {10 uA sourcing outputs, 0.2 to 1.0 V}}
    }]

    # Clock and reference
    append text [datasheet::heading "3 Clock and reference"] \
"The output current follows VREF and the CLK frequency, so the trimmed accuracy holds for the VREF and CLK at which the part was trimmed. CLK must run at 20 MHz with a duty cycle from 40 to 60%. Only its rising edges time the transfers, and in the sign-off run output 0 moved by [lindex $duty 2] [lindex $duty 3] at worst between 40, 45, 55 and 60% duty against 50% ([lindex $duty 4], [lindex $duty end]).

VREF must be 0.5 V. The pin is high impedance, and every testbench drives it from a 0.5 V source through 1 kOhm with 10 pF on the pin, which is the source impedance that the figures of this datasheet assume. CLK and the digital pins were driven from DVDD-level sources through 100 Ohm with 1 ns edges.

"
    # Characteristics
    set header {Row Limit Worst Unit Where Least Greatest Status}
    append text [datasheet::heading "4 Electrical characteristics"] \
"Every figure in this section is quoted as written from spec/table.md and spec/values.csv of the sign-off run. The run ended with the verdict [dict get $report verdict] for etamir and [dict get $arrayReport verdict] for etamir_scres. The corners are tt (typical, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Each row gives its worst figure with the corner and settings where it was found, and a stretch row gates nothing.

"
    foreach name {etamir etamir_scres} entry [list $report $arrayReport] {
        if {[dict get $entry not_run] ne ""} {
            append text "The report of $name lists as not run: [join [dict get $entry not_run] {, }].\n\n"
        }
    }
    append text [datasheet::heading "4.1 Macro" -] \
"The macro's configuration holds the following rows.

" [datasheet::list_table $header $rows] [datasheet::heading "4.2 Drawn array" -] \
"The drawn array's configuration holds the following rows, taken on its extracted netlist.

" [datasheet::list_table $header $arrayRows] \
"The half unit read as follows at each corner.

" [datasheet::list_table {Row Where Value Unit Netlist} [datasheet::value_rows $halfValues]]

    # Trim
    set pickedRows [lmap corner [dict keys $picked] {
        concat $corner [dict get $picked $corner]
    }]
    append text [datasheet::heading "5 Trim"] [datasheet::heading "5.1 Procedure" -] \
"The output is trimmed once in production at 27 C with AVDD at 1.8 V, and the code is then fused. The steps are as follows.

#. Connect a 50 kOhm precision resistor from IOUT0 to VSS, and keep AVDD ripple below 10 mV p-p until TRIM_DONE rises.
#. With PD_N high and CLK running, raise TRIM_START.
#. Wait for TRIM_DONE, which rises about $cycles CLK cycles ([format %.0f [datasheet::microseconds $cycles]] us) after TRIM_START.
#. Read TRIM_CODE, and reject the part if the code is 0 or 127.
#. Fuse the code, then lower TRIM_START and apply the code on TRIM_WORD.

The search (rtl/etamir_trim.sv) passes TRIM_START through a two-stage synchroniser, switches the half unit out and waits [dict get $waits FIRST_WAIT] CLK cycles ([datasheet::microseconds [dict get $waits FIRST_WAIT]] us) before its first decision, so a search started at power-down release decides on a settled loop. From bit 6 down it then sets each bit, waits [dict get $waits BIT_WAIT] cycles ([datasheet::microseconds [dict get $waits BIT_WAIT]] us), strobes the comparator once and clears the bit if IOUT0 x 50 kOhm is above VREF. After the seventh decision TRIM_DONE rises and the half unit switches back in, so the search rounds instead of truncating. The trimmed current is VREF / 50 kOhm, whatever the spread of the capacitors, the clock and the mirror.

No corner needs a code at either end of the range, so a search that ends at code 0 or 127 means an open or shorted trim resistor. AVDD ripple reaches the comparator through IOUT0, and above 10 mV p-p it can move a decision by about three steps (Etamir design review, finding R19).

" [datasheet::heading "5.2 Trim at the sign-off corners" -] \
"In the sign-off run the trim testbench fitted the real-number model at each corner and mismatch sample from runs of that sample's own core, searched on the model with the search logic, and applied the picked code to the transistors. The following table gives the picked code and output 0 at that code on the transistors, from the trim testbench's log at each corner.

" [datasheet::list_table {Corner Code {IOUT0 (uA)}} $pickedRows] \
"The values file of the run gives the trimmed rows at every corner and sample as follows.

" [datasheet::list_table {Row Where Value Unit Netlist} [datasheet::value_rows $trimValues]] \
"The plot gives output 0 against the code with the half unit in, as the model fitted at each corner gives it, with the transistors' output at the picked code.

" [datasheet::image $plots/code.png "IOUT0 against trim code"] \
[datasheet::heading "5.3 Full trim on transistors" -] \
"A full trim at typical, with the SystemVerilog search driving the transistor core, is recorded in doc/full_trim.txt. The record was [dict get $fullTrim generator], and it reads as follows.

" [datasheet::list_table {Item Value} [list \
        [list Commit [dict get $fullTrim commit]] \
        [list Corner [dict get $fullTrim corner]] \
        [list {Code found} [dict get $fullTrim code]] \
        [list {Code picked by the model} [dict get $fullTrim model_code]] \
        [list {IOUT0 (uA)} [dict get $fullTrim iout_ua]] \
        [list {Error against 10 uA (%)} [dict get $fullTrim error_pct]] \
        [list Verdict [dict get $fullTrim verdict]] \
        [list {CPU minutes} [dict get $fullTrim cpu_minutes]] \
        [list Command "``[dict get $fullTrim run]``"]]]

    # Wake-up
    append text [datasheet::heading "6 Wake-up"] \
"After PD_N rises every output settles to within 1% of its final value in at most [lindex $wake 2] [lindex $wake 3] at the three sign-off corners ([lindex $wake 4], [lindex $wake end]). Slow transistors at 105 C and 1.62 V are not among them; the core settles more slowly there, and the wake testbench does not run at that crossing. The plot gives IOUT0 of the wake testbench at each corner and output voltage, at code 64 with CLK already running.

" [datasheet::image $plots/wake.png "IOUT0 after PD_N rises"]

    # Drift
    append text [datasheet::heading "7 Drift"] \
"With the code held, the worst change of an output over AVDD of 1.62 to 1.98 V, -40 to 105 C and output voltages of 0.2 to 1.0 V is [lindex $drift 2] [lindex $drift 3] ([lindex $drift 4], [lindex $drift end]). The worst temperature coefficient by the box method is [lindex $box 2] [lindex $box 3], at [lindex $box 4], and the sign-off gives that row as [lindex $box end]. The drift and duty testbenches hold the code whose modelled current at 27 C and 1.8 V lies nearest 10 uA, as a code fused at test serves the part in the field. They take it from the array's AC runs and the averaged loop at that corner without a clocked fit, so it can lie a few steps from the trimmed code. The kit's MIM model has no temperature coefficient, so these figures leave out the capacitors' own drift (section 12).

The plot gives every output against its value at 27 C, 1.8 V and 0.5 V, as the drift testbench printed it. Solid lines are at AVDD of 1.62 V and dashed lines at 1.98 V, and round points have the output at 0.2 V and square points at 1.0 V.

" [datasheet::image $plots/drift.png "output drift against temperature"]

    # Supply rejection
    append text [datasheet::heading "8 Supply rejection"] \
"For 100 mV p-p of AVDD ripple from 10 kHz to 20 MHz every output moves by at most [lindex $supply 2] [lindex $supply 3] ([lindex $supply 4], [lindex $supply end]). The error amplifier's PMOS driver ties the gate line to AVDD above the loop's bandwidth, so the ripple does not reach the outputs' V_GS. The plot gives output 0 from the supply testbench's .ac sweep of the averaged loop from 10 kHz to 2 MHz, with the clocked core's transients at 10 and 20 MHz as points, at code [dict get $supplySettings code] with the outputs at [dict get $supplySettings vout_v] V.

" [datasheet::image $plots/supply.png "IOUT0 ripple against AVDD ripple frequency"]

    # Noise
    append text [datasheet::heading "9 Noise estimate"] \
"The figures below are an estimate. ngspice has no periodic noise analysis, so they come from a .noise analysis of the averaged loop, in which a kit poly resistor of the banks' DC value stands in for the switched-capacitor resistor and is taken to make its thermal noise. Noise folded down from around the 20 MHz clock is left out. The sign-off does not run this testbench. The figures are those of the Etamir design notes (section 5), from ``signoff sim signoff/etamir.toml noise`` at each corner on commit 4852fc9, at code 64 with the outputs at 0.5 V, and every output gave the same figures.

" [datasheet::list_table {Corner {1 kHz (pA/sqrt(Hz))} {10 kHz (pA/sqrt(Hz))} {100 kHz (pA/sqrt(Hz))} {1 kHz to 1 MHz (nA rms)}} {
        {tt 10.01 7.44 9.962 8.64}
        {slow_cold 10.69 7.839 10.88 9.004}
        {fast_hot 9.264 6.917 8.685 7.898}
    }]

    # Area
    append text [datasheet::heading "10 Area and layout"] \
"The drawn array etamir_scres measures [format %.1f $width] by [format %.1f $height] um, [datasheet::grouped $area] um^2 as the sign-off's LVS check reports it. The other blocks are not drawn yet, so the area of the whole macro is not known. The picture shows the array from the GDS that the build writes, with the fixed plates in blocks at both ends and the unit cells between them.

" [datasheet::image etamir_scres_layout.png "layout of etamir_scres"]

    # Open items
    append text [datasheet::heading "11 Unmet rows and open items"]
    if {$unmet eq ""} {
        append text "Every row of both configurations is met in the sign-off run.\n\n"
    } else {
        append text "The following rows are not met in the sign-off run, each with its figure as the run gives it.\n\n" \
            [datasheet::list_table $header $unmet]
    }
    if {$pending ne ""} {
        append text "The following items stand open in signoff/pending, quoted as written. No release is cut while one stands.\n\n" \
            [datasheet::list_table {Item Reason} $pending]
    }

    # Departures
    append text [datasheet::heading "12 Departure from the specification and caveats"] \
"The specification gives the switched-capacitor resistor a fixed part of 1.6 pF, a value set for a single bank that needs 2.0 pF. With two banks each bank leaves node A carrying the top of the sawtooth while the loop holds its average, so a bank needs 1.844 pF, and with 1.6 pF fixed the code for 10 uA at cap high would fall below zero. Each bank therefore has 16 fixed plates of 6.09 um, 1.50 pF at tt with the plate node's wiring, which keeps the trim range centred (Etamir design review, finding R15, and Etamir design notes, section 6.2). The trimmed rows keep their limits.

The kit's MIM model has no temperature coefficient, so no simulated figure includes the drift of the capacitors themselves. The output is proportional to Cs, so any temperature coefficient of the real MIM capacitors adds directly to the drift of section 7.
"
    return $text
}

# ----------------------------------------------------------------------------
# Generation
# ----------------------------------------------------------------------------
proc datasheet::generate {checkout} {
    variable root
    variable corners
    set build [file join $checkout build signoff]
    set spec [file join $build etamir spec]
    set arraySpec [file join $build etamir_scres spec]
    # Sign-off outputs
    set rows [datasheet::table [file join $spec table.md]]
    set arrayRows [datasheet::table [file join $arraySpec table.md]]
    set report [datasheet::report [file join $build etamir report.json]]
    set arrayReport [datasheet::report [file join $build etamir_scres report.json]]
    set trimValues [datasheet::values_of [datasheet::values [file join $spec values.csv]] \
        {trimmed_output trimmed_output_mismatch model_agreement search_accuracy}]
    set halfValues [datasheet::values_of [datasheet::values [file join $arraySpec values.csv]] \
        half_unit]
    lassign [datasheet::revision $checkout] commit dirty

    # Records of the project
    set fullTrim [datasheet::full_trim [file join $root doc full_trim.txt]]
    set waits [datasheet::waits [file join $root rtl etamir_trim.sv]]
    set pending [datasheet::pending [file join $root signoff pending]]

    # Run folders at each corner
    set curves [dict create]
    set picked [dict create]
    set traces [dict create]
    set drifts [dict create]
    set sweeps [dict create]
    set clocked [dict create]
    foreach corner $corners {
        set folder [datasheet::run [file join $spec trim] $corner]
        dict set curves $corner [datasheet::curve \
            [datasheet::parameters [file join $folder model parameters.svh]]]
        dict set picked $corner [datasheet::trimmed [file join $folder command.log]]

        foreach folder [datasheet::runs [file join $spec wake] $corner] {
            set label "$corner[string map {_ " "} [string range [file tail $folder] [string length $corner] end]]"
            dict set traces $folder [list $corner $label \
                [datasheet::wake_trace [file join $folder wake.txt] 20]]
        }

        set folder [datasheet::run [file join $spec drift] $corner]
        dict set drifts $corner [datasheet::drift [datasheet::text [file join $folder command.log]]]

        set folder [datasheet::run [file join $spec supply] $corner]
        set log [datasheet::text [file join $folder command.log]]
        dict set sweeps $corner [datasheet::sweep [file join $folder sweep.txt] [file join $folder sweep.log]]
        dict set clocked $corner [datasheet::clocked $log]
        if {$corner eq "tt"} {
            set supplySettings [model::figures $log {code vout_v} {code}]
        }
    }

    # Plots
    set work [file join $root build datasheet]
    set plots [file join $root doc plots]
    file mkdir $work $plots
    datasheet::plot_code $work [file join $plots code.png] $curves $picked
    datasheet::plot_wake $work [file join $plots wake.png] $traces
    datasheet::plot_drift $work [file join $plots drift.png] $drifts
    datasheet::plot_supply $work [file join $plots supply.png] $sweeps $clocked
    lassign [datasheet::layout [file join $checkout build layout etamir_scres.gds] \
        [file join $root doc etamir_scres_layout.png]] width height

    set output [file join $root doc datasheet.rst]
    datasheet::write $output [datasheet::document [dict create \
        commit $commit dirty $dirty rows $rows arrayRows $arrayRows \
        report $report arrayReport $arrayReport trimValues $trimValues halfValues $halfValues \
        picked $picked waits $waits fullTrim $fullTrim pending $pending \
        unmet [datasheet::unmet [concat $rows $arrayRows]] \
        supplySettings $supplySettings width $width height $height \
        area [datasheet::figure $arrayReport etamir_scres.area_um2] plots plots]]
    return $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set checkout $datasheet::root
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--checkout"} {
        set checkout [file normalize [lindex $argv 1]]
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh scripts/datasheet.tcl ?--checkout DIR?"
        exit 2
    }
    if {[catch {datasheet::generate $checkout} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
    puts "wrote $message"
}
