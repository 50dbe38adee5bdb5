#!/usr/bin/env tclsh
# ============================================================================
# datasheet.tcl    Etamir datasheet from the last sign-off run
# ============================================================================

namespace eval datasheet {}

set datasheet::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $datasheet::root scripts waveform.tcl]
source [file join $datasheet::root scripts wake.tcl]

set datasheet::vref    0.5
set datasheet::clock   20e6
set datasheet::swing   0.1
set datasheet::target  10.0
set datasheet::corners {tt slow_cold fast_hot}

# ----------------------------------------------------------------------------
# Text files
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

proc datasheet::number? {value} {
    return [string is double -strict $value]
}

# ----------------------------------------------------------------------------
# Configuration (the subset of TOML that signoff's files use)
# ----------------------------------------------------------------------------
# Line without its comment, quotes respected
proc datasheet::uncomment {line} {
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted && $char eq "\\"} {
            incr index
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

# Brackets still open at the end of a value's text
proc datasheet::open_brackets {text} {
    set depth 0
    set quoted 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$quoted && $char eq "\\"} {
            incr index
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {[ \{}} {
            incr depth
        } elseif {!$quoted && $char in {] \}}} {
            incr depth -1
        }
    }
    return $depth
}

# One value from position index of text. Returns the value (strings bare,
# arrays as lists, inline tables as dicts) and the position after it.
proc datasheet::parse_value {text index} {
    set index [datasheet::skip $text $index]
    set char [string index $text $index]
    if {$char eq "\""} {
        set value ""
        incr index
        while {[set char [string index $text $index]] ne "\""} {
            if {$char eq ""} {
                error "unterminated string in '$text'"
            }
            if {$char eq "\\"} {
                incr index
                set char [string map {n "\n" t "\t"} [string index $text $index]]
            }
            append value $char
            incr index
        }
        return [list $value [expr {$index + 1}]]
    }
    if {$char eq "\["} {
        set items {}
        incr index
        while 1 {
            set index [datasheet::skip $text $index]
            if {[string index $text $index] eq "\]"} {
                return [list $items [expr {$index + 1}]]
            }
            lassign [datasheet::parse_value $text $index] item index
            lappend items $item
            set index [datasheet::skip $text $index]
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\]"} {
                error "array in '$text' lacks a comma or bracket"
            }
        }
    }
    if {$char eq "\{"} {
        set table [dict create]
        incr index
        while 1 {
            set index [datasheet::skip $text $index]
            if {[string index $text $index] eq "\}"} {
                return [list $table [expr {$index + 1}]]
            }
            if {![regexp {\A\s*([A-Za-z0-9_-]+)\s*=} [string range $text $index end] whole key]} {
                error "inline table in '$text' has no key at [string range $text $index end]"
            }
            incr index [string length $whole]
            lassign [datasheet::parse_value $text $index] item index
            dict set table $key $item
            set index [datasheet::skip $text $index]
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\}"} {
                error "inline table in '$text' lacks a comma or brace"
            }
        }
    }
    if {[regexp {\A(true|false|[-+]?[0-9][0-9_.eE+-]*)} [string range $text $index end] token]} {
        set value [string map {_ {}} $token]
        if {$value ni {true false} && ![datasheet::number? $value]} {
            error "'$token' is not a number in '$text'"
        }
        return [list $value [expr {$index + [string length $token]}]]
    }
    error "no value at '[string range $text $index end]'"
}

proc datasheet::skip {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# Tables of a TOML file in order, each a list of header, kind (array for
# [[name]], table for [name], top for the keys before any header) and a
# dict of its keys
proc datasheet::read_toml {path} {
    set entries [list [list "" top [dict create]]]
    set pending ""
    set number 0
    foreach line [split [datasheet::text $path] "\n"] {
        incr number
        set line [string trim [datasheet::uncomment $line]]
        if {$pending ne ""} {
            append pending " " $line
            if {[datasheet::open_brackets $pending] > 0} {
                continue
            }
            set line $pending
            set pending ""
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            lappend entries [list $name array [dict create]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            lappend entries [list $name table [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            error "$path line $number is not a key and value: $line"
        }
        if {[datasheet::open_brackets $rest] > 0} {
            set pending $line
            continue
        }
        lassign [datasheet::parse_value $rest 0] value after
        if {[string trim [string range $rest $after end]] ne ""} {
            error "$path line $number has text after its value: $line"
        }
        set last [lindex $entries end]
        lset entries end 2 [dict replace [lindex $last 2] $key $value]
    }
    if {$pending ne ""} {
        error "$path ends inside a value"
    }
    return $entries
}

# A sign-off configuration with its included limits first: top keys, and
# the lists of spec, bench, cell and corner tables
proc datasheet::config {path} {
    set entries [datasheet::read_toml $path]
    set top [lindex $entries 0 2]
    set included {}
    if {[dict exists $top include]} {
        set included [datasheet::read_toml [file join $datasheet::root [dict get $top include]]]
    }
    set result [dict create top $top spec {} bench {} cell {} corner {}]
    foreach entry [concat $included $entries] {
        lassign $entry header kind keys
        if {$kind eq "array" && $header in {spec bench cell corner}} {
            dict lappend result $header $keys
        }
    }
    return $result
}

proc datasheet::lookup {tables name} {
    foreach table $tables {
        if {[dict get $table name] eq $name} {
            return $table
        }
    }
    error "no entry named $name"
}

# ----------------------------------------------------------------------------
# Run outputs
# ----------------------------------------------------------------------------
# One CSV line, with quoted fields
proc datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$index + 1}]] eq "\""} {
                append field "\""
                incr index
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# The run's values.csv as a list of dicts (row, where, value, unit,
# netlist) in file order
proc datasheet::read_values {path} {
    set lines [split [string trim [datasheet::text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [datasheet::csv_fields $line]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || ![datasheet::number? $value]} {
            error "$path line $number is garbled: $line"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# The run's table.md as a list of dicts, one a row
proc datasheet::read_table {path} {
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    set lines [split [string trim [datasheet::text $path]] "\n"]
    set header [datasheet::table_cells [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path has columns '$header', not '$columns'"
    }
    if {![regexp {^\|(\s*-+\s*\|)+$} [lindex $lines 1]]} {
        error "$path has no separator line under its header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [datasheet::table_cells $line]
        if {[llength $cells] != [llength $columns]} {
            error "$path line $number has [llength $cells] cells, not [llength $columns]"
        }
        set row [dict create]
        foreach column $columns cell $cells {
            dict set row $column $cell
        }
        lappend rows $row
    }
    return $rows
}

proc datasheet::table_cells {line} {
    if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
        error "table line is not framed by bars: $line"
    }
    set cells {}
    foreach cell [split $inner |] {
        lappend cells [string trim $cell]
    }
    return $cells
}

# signoff/pending as a dict of key to reason
proc datasheet::read_pending {path} {
    set pending [dict create]
    foreach line [split [datasheet::text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending line has no reason: $line"
        }
        dict set pending $key $reason
    }
    return $pending
}

# Reason that a configuration's row is pending, or empty
proc datasheet::pending_reason {pending config row} {
    dict for {key reason} $pending {
        set parts [split $key :]
        if {[llength $parts] == 3 && [lindex $parts 1] eq "spec"
                && [string match [lindex $parts 0] $config]
                && [string match [lindex $parts 2] $row]} {
            return $reason
        }
    }
    return ""
}

# Every "name = number" line of a log, as a dict of name to the list of
# values in print order. A value that is not a number is an error.
proc datasheet::log_figures {path} {
    set figures [dict create]
    foreach line [split [datasheet::text $path] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![datasheet::number? $value]} {
                error "$path: figure $name reads '$value'"
            }
            dict lappend figures $name $value
        }
    }
    return $figures
}

# The values of one figure, which must appear count times
proc datasheet::figure {figures name count where} {
    if {![dict exists $figures $name]} {
        error "$where printed no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        error "$where printed $name [llength $values] times, not $count"
    }
    return $values
}

# The run folder of a bench at a corner: the corner's own folder or its one
# folder with row settings, never a mismatch sample's
proc datasheet::run_folder {benchFolder corner {suffix ""}} {
    set found {}
    foreach path [glob -nocomplain -types d -directory $benchFolder ${corner}${suffix} ${corner}_*] {
        if {[string match *_sample_* [file tail $path]]} {
            continue
        }
        if {$suffix ne "" && ![string match *$suffix [file tail $path]]} {
            continue
        }
        lappend found $path
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "$benchFolder holds [llength $found] run folders for $corner$suffix, not one"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Distance of a value inside its row's limits, negative outside
proc datasheet::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {$margins eq ""} {
        error "row [dict get $spec name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Index of the worst of a row's values: the least margin, the first of
# equals
proc datasheet::worst {spec values} {
    if {$values eq ""} {
        error "row [dict get $spec name] has no value"
    }
    set best 0
    set least [datasheet::margin $spec [lindex $values 0]]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set margin [datasheet::margin $spec [lindex $values $index]]
        if {$margin < $least} {
            set least $margin
            set best $index
        }
    }
    return $best
}

proc datasheet::limit_text {spec} {
    set low [dict exists $spec min]
    set high [dict exists $spec max]
    if {$low && $high} {
        return "[dict get $spec min] to [dict get $spec max]"
    } elseif {$low} {
        return "at least [dict get $spec min]"
    }
    return "at most [dict get $spec max]"
}

# Whole number with thousands separated by commas
proc datasheet::grouped {value} {
    set text [format %.0f $value]
    while {[regsub {^(-?[0-9]+)([0-9]{3})} $text {\1,\2} text]} {}
    return $text
}

proc datasheet::format_number {value} {
    set text [format %.5g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

# Whether a bench simulates the drawn array: a command bench that lists it,
# or a deck that includes the core or the array
proc datasheet::holds_array {bench} {
    if {[dict exists $bench cell]} {
        return [expr {"etamir_scres" in [dict get $bench cell]}]
    }
    if {[dict exists $bench deck]} {
        set deck [datasheet::text [file join $datasheet::root [dict get $bench deck]]]
        return [regexp {etamir_core\.spice|etamir_scres} $deck]
    }
    return 0
}

# Source of a row's figure: model, schematic or extracted
proc datasheet::source {config spec netlist} {
    set figure [dict get $spec figure]
    set bench [lindex [split $figure .] 0]
    if {$figure in {trim.model_error_pct trim.search_error_codes} || $bench eq "logic"} {
        return model
    }
    if {$bench eq "flow"} {
        return "routed logic"
    }
    if {$netlist eq "layout"} {
        return extracted
    }
    if {$netlist ni {"" schematic}} {
        return $netlist
    }
    set drawn 0
    foreach cell [dict get $config cell] {
        if {[dict get $cell name] eq "etamir_scres" && [dict exists $cell layout]} {
            set drawn 1
        }
    }
    if {$drawn && [datasheet::holds_array [datasheet::lookup [dict get $config bench] $bench]]} {
        return "schematic, extracted array"
    }
    return schematic
}

# Rows of one configuration, checked against the run's table: a list of
# dicts with name, about, limit, figure, unit, where, source, status,
# stretch and reason
proc datasheet::rows {name config table values pending} {
    set specs [dict get $config spec]
    if {[llength $specs] != [llength $table]} {
        error "$name: the run's table has [llength $table] rows, the configuration [llength $specs]"
    }
    set rows {}
    foreach spec $specs line $table {
        set row [dict get $spec name]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $row}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        if {[dict get $line Row] ne $about || [dict get $line Unit] ne $unit} {
            error "$name: table row '[dict get $line Row]' does not match row $row"
        }
        set found {}
        foreach entry $values {
            if {[dict get $entry row] eq $row} {
                lappend found $entry
            }
        }
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
        set reason [datasheet::pending_reason $pending $name $row]
        set netlist ""
        if {$found eq ""} {
            if {[dict get $line Worst] ne ""} {
                error "$name: row $row has a worst figure in the table and no value"
            }
            if {$reason eq "" && !$stretch} {
                error "$name: row $row has no figure and is not pending"
            }
            set figure ""
            set where ""
            set status "not measured"
        } else {
            set numbers {}
            foreach entry $found {
                lappend numbers [dict get $entry value]
            }
            set index [datasheet::worst $spec $numbers]
            set worst [lindex $numbers $index]
            set tableWorst [dict get $line Worst]
            if {![datasheet::number? $tableWorst]
                    || abs($tableWorst - $worst) > 1e-3 * max(abs($worst), 1e-12)} {
                error "$name: row $row is worst at $worst, the table says '$tableWorst'"
            }
            set figure [datasheet::format_number $worst]
            set where [dict get [lindex $found $index] where]
            set netlist [dict get [lindex $found $index] netlist]
            set status [expr {[datasheet::margin $spec $worst] >= 0 ? "met" : "missed"}]
        }
        if {$reason ne ""} {
            set status unmet
        }
        if {$stretch} {
            append status " (stretch)"
        }
        lappend rows [dict create name $row about $about limit [datasheet::limit_text $spec] \
            figure $figure unit $unit where $where source [datasheet::source $config $spec $netlist] \
            status $status stretch $stretch reason $reason]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Trim curve of the model
# ----------------------------------------------------------------------------
set datasheet::model_names {gain c_zero_ff c_bit0_ff c_bit1_ff c_bit2_ff c_bit3_ff c_bit4_ff
    c_bit5_ff c_bit6_ff c_half_ff cb_pf}

# The model's fitted parameters from a trim run's figures
proc datasheet::model_parameters {figures where} {
    set parameters [dict create]
    foreach name $datasheet::model_names {
        dict set parameters $name [lindex [datasheet::figure $figures $name 1 $where] 0]
    }
    return $parameters
}

# Settled output of the model at a code, in uA:
# I = gain VREF f Cs / (2 (1 - Cs / (2 (CB + Cs))))
proc datasheet::model_current {parameters code half} {
    if {$code < 0 || $code > 127 || $code != int($code)} {
        error "code $code is outside 0 to 127"
    }
    dict with parameters {}
    set cs [expr {$c_zero_ff + $half * $c_half_ff}]
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            set cs [expr {$cs + [set c_bit${bit}_ff]}]
        }
    }
    set cs [expr {$cs * 1e-15}]
    set cb [expr {$cb_pf * 1e-12}]
    if {$cs <= 0 || $cb <= 0} {
        error "model capacitances must be positive (Cs $cs, CB $cb)"
    }
    set current [expr {$gain * $datasheet::vref * $datasheet::clock * $cs
        / (2.0 * (1.0 - $cs / (2.0 * ($cb + $cs))))}]
    return [expr {1e6 * $current}]
}

# ----------------------------------------------------------------------------
# Bench records
# ----------------------------------------------------------------------------
# Drift with the code held, in the drift bench's order: -40 then 105 C,
# AVDD 1.62 then 1.98 V, output 0.2 then 1.0 V
proc datasheet::drift_points {figures where} {
    set drifts [datasheet::figure $figures iout_drift_pct 8 $where]
    set points {}
    foreach temp {-40 105} {
        foreach avdd {1.62 1.98} {
            foreach vout {0.2 1.0} {
                lappend points [list $temp $avdd $vout [lindex $drifts [llength $points]]]
            }
        }
    }
    return $points
}

# Supply ripple of a run of the supply bench: the sweep's figures come first,
# then one group of four outputs for each clocked frequency. Returns a dict
# of sweep and each frequency to the worst output's percent.
proc datasheet::supply_worst {figures frequencies where} {
    set count [expr {4 * (1 + [llength $frequencies])}]
    set values [datasheet::figure $figures ripple_pct $count $where]
    set result [dict create]
    foreach key [concat sweep $frequencies] {
        dict set result $key [tcl::mathfunc::max {*}[lrange $values 0 3]]
        set values [lrange $values 4 end]
    }
    return $result
}

# Output 0's sweep in percent p-p for the supply bench's 100 mV p-p of AVDD
proc datasheet::sweep_curve {sweepPath logPath} {
    set columns [waveform::read $sweepPath]
    set current [lindex [datasheet::figure [datasheet::log_figures $logPath] idc0_ua 1 $logPath] 0]
    if {$current <= 0} {
        error "$logPath: output 0 carries $current uA"
    }
    set frequencies [lindex [dict values $columns] 0]
    if {![dict exists $columns magnitude0]} {
        error "$sweepPath has no magnitude0 column"
    }
    set curve {}
    foreach frequency $frequencies magnitude [dict get $columns magnitude0] {
        lappend curve $frequency [expr {100.0 * abs($magnitude) * $datasheet::swing / ($current * 1e-6)}]
    }
    return $curve
}

# Worst over outputs of each noise figure at one corner
proc datasheet::noise_worst {figures where} {
    set result [dict create]
    foreach name {noise_1k_pa noise_10k_pa noise_100k_pa noise_1k_1meg_na_rms} {
        dict set result $name [tcl::mathfunc::max {*}[datasheet::figure $figures $name 4 $where]]
    }
    dict set result standin_share_pct \
        [lindex [datasheet::figure $figures standin_share_pct 1 $where] 0]
    return $result
}

# Area of a figure in an analog configuration's report.json, or empty
proc datasheet::report_area {path cell} {
    set text [datasheet::text $path]
    set pattern "\"[string map {. \\.} $cell]\\.area_um2\":\\s*(\[-+0-9.eE\]+)\\s*\[,\}\]"
    if {[regexp $pattern $text -> area]} {
        if {![datasheet::number? $area] || $area <= 0} {
            error "$path: area of $cell reads '$area'"
        }
        return $area
    }
    return ""
}

# Total MIM plate area, w l m, of the capacitors in a netlist's text
proc datasheet::mim_area {text} {
    set text [regsub -all {\n\+} $text " "]
    set area 0.0
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*x\S*\s.*sky130_fd_pr__cap_mim_m3_1} $line]} {
            continue
        }
        foreach key {w l} {
            if {![regexp -nocase "\\m$key=(\[0-9.eE+-\]+)" $line -> $key]} {
                error "MIM line has no $key: $line"
            }
        }
        set count 1
        regexp -nocase {\mm=([0-9]+)} $line -> count
        set area [expr {$area + $w * $l * $count}]
    }
    return $area
}

# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
proc datasheet::heading {number title {mark =}} {
    set line "$number $title"
    return "$line\n[string repeat $mark [string length $line]]\n"
}

proc datasheet::list_table {header rows {widths ""}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {$widths ne ""} {
        append text "   :widths: $widths\n"
    }
    append text "\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            append text [string trimright "[expr {$first ? "   * -" : "     -"}] $cell"] "\n"
            set first 0
        }
    }
    return $text
}

proc datasheet::image {path alt} {
    return ".. image:: $path\n   :alt: $alt\n"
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
    datasheet::write $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $name: $message"
    }
}

set datasheet::terminal "set terminal pngcairo noenhanced size 640,400 font 'sans,10'"
set datasheet::colours {tt "#1f5fa8" slow_cold "#2a8a3e" fast_hot "#c0392b"}

# ----------------------------------------------------------------------------
# Generation
# ----------------------------------------------------------------------------
proc datasheet::usage {} {
    return "usage: tclsh scripts/datasheet.tcl ?--build DIR? ?--output FILE? ?--plots DIR? ?--no-code-plot?"
}

# --no-code-plot leaves out the plot of output against code, and the
# datasheet says so, for a run whose trim bench printed no model parameters.
proc datasheet::options {arguments} {
    set options [dict create build build/signoff output doc/datasheet.rst plots doc/plots codeplot 1]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --build - --output - --plots {
                if {![llength $arguments]} {
                    error "$option needs a value\n[datasheet::usage]"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $option 2 end] $value
            }
            --no-code-plot { dict set options codeplot 0 }
            default { error "unknown option $option\n[datasheet::usage]" }
        }
    }
    return $options
}

proc datasheet::generate {options} {
    set root $datasheet::root
    set build [file normalize [file join $root [dict get $options build]]]
    set output [file normalize [file join $root [dict get $options output]]]
    set plots [file normalize [file join $root [dict get $options plots]]]
    set work [file join $root build datasheet]
    file mkdir $work $plots

    # Configurations and run outputs
    set config [datasheet::config [file join $root signoff etamir.toml]]
    set arrayConfig [datasheet::config [file join $root signoff etamir_scres.toml]]
    set pending [datasheet::read_pending [file join $root signoff pending]]
    set spec [file join $build etamir spec]
    set arraySpec [file join $build etamir_scres spec]
    set valuesPath [file join $spec values.csv]
    set rows [datasheet::rows etamir $config [datasheet::read_table [file join $spec table.md]] \
        [datasheet::read_values $valuesPath] $pending]
    set arrayRows [datasheet::rows etamir_scres $arrayConfig \
        [datasheet::read_table [file join $arraySpec table.md]] \
        [datasheet::read_values [file join $arraySpec values.csv]] $pending]
    foreach corner $datasheet::corners {
        datasheet::lookup [dict get $config corner] $corner
    }

    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "no commit to name the run by: $commit"
    }
    set dated [clock format [file mtime $valuesPath] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

    # Bench records at each corner
    set searched [dict create]
    set models [dict create]
    set drifts [dict create]
    set supplies [dict create]
    set curves [dict create]
    set noises [dict create]
    set wakes [dict create]
    set noiseFolder [file join $spec noise]
    set noiseRun "the whole sign-off run"
    if {![file isdirectory $noiseFolder]} {
        set noiseFolder [file join $build etamir.sim.noise spec noise]
        set noiseRun "``signoff sim signoff/etamir.toml noise``"
    }
    if {![file isdirectory $noiseFolder]} {
        error "no noise run in $build; run signoff sim signoff/etamir.toml noise"
    }
    foreach corner $datasheet::corners {
        set folder [datasheet::run_folder [file join $spec trim] $corner]
        set log [file join $folder command.log]
        set figures [datasheet::log_figures $log]
        dict set searched $corner [lindex [datasheet::figure $figures code 1 $log] 0]
        if {[dict get $options codeplot]} {
            dict set models $corner [datasheet::model_parameters $figures $log]
        }

        set log [file join [datasheet::run_folder [file join $spec drift] $corner] command.log]
        set figures [datasheet::log_figures $log]
        dict set drifts $corner [dict create points [datasheet::drift_points $figures $log] \
            tc [lindex [datasheet::figure $figures tc_ppm 1 $log] 0]]

        set folder [datasheet::run_folder [file join $spec supply] $corner]
        set log [file join $folder command.log]
        set worst [datasheet::supply_worst [datasheet::log_figures $log] {10e6 20e6} $log]
        set curve [datasheet::sweep_curve [file join $folder sweep.txt] [file join $folder sweep.log]]
        set peak [tcl::mathfunc::max {*}[dict values $curve]]
        if {abs($peak - [dict get $worst sweep]) > 2e-3 * [dict get $worst sweep]} {
            error "$folder: the sweep peaks at $peak%, the bench printed [dict get $worst sweep]%"
        }
        dict set supplies $corner $worst
        dict set curves $corner $curve

        set log [file join [datasheet::run_folder $noiseFolder $corner] command.log]
        dict set noises $corner [datasheet::noise_worst [datasheet::log_figures $log] $log]

        set path [file join [datasheet::run_folder [file join $spec wake] $corner _vout_1.0] wake.txt]
        set columns [waveform::read $path]
        set times [dict get $columns time]
        if {![dict exists $columns iout0] || ![dict exists $columns pd_n]} {
            error "$path has no pd_n or iout0 column"
        }
        dict set wakes $corner [list [release_time $times [dict get $columns pd_n]] \
            $times [dict get $columns iout0]]
    }
    set slowFolder [file join $build etamir.sim.supply_slow spec supply_slow]
    if {![file isdirectory $slowFolder]} {
        error "no 10 kHz supply run in $build; run make supply-slow"
    }
    set slowLog [file join [datasheet::run_folder $slowFolder tt] command.log]
    set slow [dict get [datasheet::supply_worst [datasheet::log_figures $slowLog] {10e3} $slowLog] 10e3]

    # Area
    set arrayCell [datasheet::lookup [dict get $arrayConfig cell] etamir_scres]
    set gds [file join $root [dict get $arrayCell layout]]
    set layoutPng [file join $plots layout.png]
    lassign [datasheet::layout_picture $work $gds $layoutPng] width height
    set area [datasheet::report_area [file join $build etamir_scres report.json] etamir_scres]
    set areaSource "the sign-off run's figure"
    if {$area eq ""} {
        set area [expr {$width * $height}]
        set areaSource "the bounding box of the GDS"
    } elseif {abs($area - $width * $height) > 5e-3 * $area} {
        error "array area $area um^2 disagrees with its bounding box $width x $height um"
    }
    set otherMim 0.0
    foreach path [glob [file join $root cells *.spice]] {
        if {[file tail $path] ne "etamir_scres.spice"} {
            set otherMim [expr {$otherMim + [datasheet::mim_area [datasheet::text $path]]}]
        }
    }
    set cbMim [datasheet::mim_area [datasheet::text [file join $root cells etamir_core.spice]]]

    # Plots
    datasheet::plot_wake $work $plots $wakes
    datasheet::plot_drift $work $plots $drifts
    datasheet::plot_supply $work $plots $curves $supplies $slow
    if {[dict get $options codeplot]} {
        datasheet::plot_code $work $plots $models
    }

    set relative [datasheet::relative [file dirname $output] $plots]
    set text [datasheet::document [dict create commit $commit dated $dated rows $rows \
        arrayRows $arrayRows pending $pending config $config searched $searched \
        drifts $drifts supplies $supplies slow $slow noises $noises noiseRun $noiseRun \
        wakes $wakes width $width height $height area $area areaSource $areaSource \
        otherMim $otherMim cbMim $cbMim plots $relative codeplot [dict get $options codeplot]]]
    datasheet::write $output $text
    return $output
}

proc datasheet::relative {from to} {
    set fromParts [file split $from]
    set toParts [file split $to]
    while {[llength $fromParts] && [lindex $fromParts 0] eq [lindex $toParts 0]} {
        set fromParts [lrange $fromParts 1 end]
        set toParts [lrange $toParts 1 end]
    }
    set parts [concat [lrepeat [llength $fromParts] ..] $toParts]
    return [expr {[llength $parts] ? [file join {*}$parts] : "."}]
}

# Picture of the drawn array and its size in um, through KLayout
proc datasheet::layout_picture {work gds png} {
    global env
    if {![file readable $gds]} {
        error "$gds is missing; build the layout first"
    }
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set; it must name a Python with the klayout module"
    }
    set script [file join $work layout.py]
    datasheet::write $script [string map [list @GDS@ $gds @PNG@ $png] {import os
import klayout.db as db
import klayout.lay as lay

layout = db.Layout()
layout.read("@GDS@")
box = layout.top_cell().dbbox()
print(f"width_um = {box.width():.3f}")
print(f"height_um = {box.height():.3f}")

# Drawn layers only: wells, implants and marker layers hide the devices
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
view = lay.LayoutView()
view.load_layout("@GDS@", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                                   "klayout", "tech", "sky130A.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("@PNG@", 640, 280)
}]
    if {[catch {exec $env(PYTHON_EXE) $script 2>@1} message]} {
        error "KLayout failed on $gds: $message"
    }
    set figures [dict create]
    foreach line [split $message "\n"] {
        if {[regexp {^(width_um|height_um) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {width_um height_um} {
        if {![dict exists $figures $name] || ![datasheet::number? [dict get $figures $name]]} {
            error "KLayout gave no $name for $gds: $message"
        }
    }
    if {![file exists $png]} {
        error "KLayout wrote no picture of $gds"
    }
    return [list [dict get $figures width_um] [dict get $figures height_um]]
}

proc datasheet::plot_wake {work plots wakes} {
    set commands {}
    foreach corner $datasheet::corners {
        lassign [dict get $wakes $corner] release times values
        set data ""
        set index 0
        foreach time $times value $values {
            if {$index % 8 == 0 && $time >= $release - 2e-6} {
                append data [format "%.5f %.5f\n" [expr {($time - $release) * 1e6}] [expr {$value * 1e6}]]
            }
            incr index
        }
        datasheet::write [file join $work wake_$corner.dat] $data
        lappend commands "'[file join $work wake_$corner.dat]' using 1:2 with lines\
            lc rgb '[dict get $datasheet::colours $corner]' title '$corner'"
    }
    datasheet::gnuplot $work wake "$datasheet::terminal
set output '[file join $plots wake.png]'
set xlabel 'time after PD_N rises (us)'
set ylabel 'IOUT0 (uA)'
set xrange \[-1:*\]
set yrange \[0:*\]
set key bottom right
set grid
plot [join $commands ", \\\n    "]
"
}

proc datasheet::plot_drift {work plots drifts} {
    set commands {}
    set shapes {0.2 7 1.0 5}
    foreach corner $datasheet::corners {
        foreach avdd {1.62 1.98} {
            foreach vout {0.2 1.0} {
                set data ""
                foreach point [dict get $drifts $corner points] {
                    lassign $point temp pointAvdd pointVout drift
                    if {$pointAvdd == $avdd && $pointVout == $vout} {
                        append data "$temp $drift\n"
                    }
                }
                set name drift_${corner}_${avdd}_$vout
                datasheet::write [file join $work $name.dat] $data
                set title [expr {$avdd == 1.62 && $vout == 0.2 ? $corner : ""}]
                lappend commands "'[file join $work $name.dat]' using 1:2 with linespoints\
                    lc rgb '[dict get $datasheet::colours $corner]' dt [expr {$avdd == 1.62 ? 1 : 2}]\
                    pt [dict get $shapes $vout] title '$title'"
            }
        }
    }
    datasheet::gnuplot $work drift "$datasheet::terminal
set output '[file join $plots drift.png]'
set xlabel 'temperature (C)'
set ylabel 'IOUT0 against 27 C, 1.8 V, 0.5 V (%)'
set xrange \[-50:115\]
set key outside right top
set grid
plot [join $commands ", \\\n    "], \\
    '-' using 1:2 with points pt 6 lc rgb 'black' title 'reference'
27 0
e
"
}

proc datasheet::plot_supply {work plots curves supplies slow} {
    set commands {}
    set points ""
    foreach corner $datasheet::corners {
        set data ""
        foreach {frequency percent} [dict get $curves $corner] {
            append data "$frequency $percent\n"
        }
        datasheet::write [file join $work supply_$corner.dat] $data
        lappend commands "'[file join $work supply_$corner.dat]' using 1:2 with lines\
            lc rgb '[dict get $datasheet::colours $corner]' title '$corner, averaged loop'"
        set data ""
        foreach frequency {10e6 20e6} {
            append data "$frequency [dict get $supplies $corner $frequency]\n"
        }
        if {$corner eq "tt"} {
            append data "10e3 $slow\n"
        }
        datasheet::write [file join $work clocked_$corner.dat] $data
        lappend commands "'[file join $work clocked_$corner.dat]' using 1:2 with points\
            pt 7 lc rgb '[dict get $datasheet::colours $corner]' title '$corner, clocked core'"
    }
    datasheet::gnuplot $work supply "$datasheet::terminal
set output '[file join $plots supply.png]'
set logscale x
set format x '%.0s%c'
set xlabel 'AVDD ripple frequency (Hz)'
set xrange \[5e3:5e7\]
set ylabel 'output ripple for 100 mV p-p (% p-p)'
set yrange \[0:3\]
set arrow from graph 0, first 2 to graph 1, first 2 nohead dt 2
set key top left
set grid
plot [join $commands ", \\\n    "]
"
}

proc datasheet::plot_code {work plots models} {
    set commands {}
    foreach corner $datasheet::corners {
        set data ""
        for {set code 0} {$code < 128} {incr code} {
            append data "$code [datasheet::model_current [dict get $models $corner] $code 1]\n"
        }
        datasheet::write [file join $work code_$corner.dat] $data
        lappend commands "'[file join $work code_$corner.dat]' using 1:2 with lines\
            lc rgb '[dict get $datasheet::colours $corner]' title '$corner'"
    }
    datasheet::gnuplot $work code "$datasheet::terminal
set output '[file join $plots code.png]'
set xlabel 'trim code (half unit in)'
set ylabel 'output current, model (uA)'
set xrange \[0:127\]
set arrow from graph 0, first 10 to graph 1, first 10 nohead dt 2
set key top left
set grid
plot [join $commands ", \\\n    "]
"
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
proc datasheet::row_cells {row} {
    set figure [expr {[dict get $row figure] eq "" ? "none" : [dict get $row figure]}]
    return [list [dict get $row about] [dict get $row limit] $figure [dict get $row unit] \
        [expr {[dict get $row where] eq "" ? "" : [dict get $row where]}] \
        [dict get $row source] [dict get $row status]]
}

# A row that the datasheet quotes, which must carry a figure
proc datasheet::row_of {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            if {[dict get $row figure] eq ""} {
                error "row $name has no figure to quote"
            }
            return $row
        }
    }
    error "no row named $name"
}

proc datasheet::document {facts} {
    dict with facts {}
    set n datasheet::format_number
    set text ".. ===========================================================================
.. datasheet.rst    Etamir datasheet, generated from the sign-off run
.. ===========================================================================
.. Generated by scripts/datasheet.tcl from the sign-off run of commit $commit,
.. values file dated $dated. Edit the script, not this file.

================
Etamir datasheet
================

"
    # Description
    append text [datasheet::heading 1 Description] "
Etamir is a 10 uA bias current reference for SKY130 whose value is set by a capacitor and a clock instead of a poly resistor. A switched-capacitor resistor clocked at 20 MHz sits at node A, and an error amplifier holds the 0.5 V reference across it by driving the gate line of a cascoded PMOS mirror tree. The tree's 20 uA reference branch feeds node A, and each of four cascoded outputs copies half of it. The switched resistor is built as two equal banks that take turns at node A for one whole CLK period each, and only the rising edges of CLK time the transfers. A StrongARM comparator and a successive-approximation search trim the 7-bit capacitor arrays of both banks against an external 50 kOhm resistor.

::

    Iout = VREF * Cs * f / (2 (1 - Cs / (2 (CB + Cs))))

Cs is the capacitance of one bank at the trim code, f the CLK frequency and CB the 10 pF shunt capacitor at node A.

"
    # Pins
    append text [datasheet::heading 2 Pins] "
The macro has the following pins. Digital pins are DVDD-level.

" [datasheet::list_table {Pin Direction Description} {
        {AVDD supply {Analog supply, 1.62 to 1.98 V}}
        {DVDD supply {Trim logic supply, 1.62 to 1.98 V, independent of AVDD}}
        {VSS supply {Common ground}}
        {VREF input {0.5 V reference, high impedance}}
        {CLK input {20 MHz clock, only its rising edges time the switched resistor}}
        {PD_N input {Power-down, active low, also resets the trim logic}}
        {TRIM_WORD[6:0] input {Code applied while TRIM_START is low}}
        {TRIM_START input {High runs one search, low returns to TRIM_WORD}}
        {TRIM_DONE output {High when the search has finished, while TRIM_START stays high}}
        {TRIM_CODE[6:0] output {Code now applied, read back for fusing}}
        {{IOUT0 to IOUT3} output {10 uA sourcing outputs, 0.2 to 1.0 V}}
    } {20 12 68}] "
"
    # Operating conditions
    set cornerRows {}
    foreach corner [dict get $config corner] {
        set passives [expr {[dict exists $corner res] ? "res [dict get $corner res], cap [dict get $corner cap]" : "nominal"}]
        lappend cornerRows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $passives]
    }
    append text [datasheet::heading 3 {Operating conditions}] "
The macro is specified over the following conditions.

" [datasheet::list_table {Parameter Minimum Typical Maximum Unit} {
        {AVDD 1.62 1.8 1.98 V}
        {DVDD 1.62 1.8 1.98 V}
        {Temperature -40 27 105 C}
        {{CLK frequency} {} 20 {} MHz}
        {{CLK duty cycle} 40 50 60 %}
        {VREF {} 0.5 {} V}
        {{Output voltage} 0.2 {} 1.0 V}
        {{Trim resistor, IOUT0 to VSS, during trim only} {} 50 {} kOhm}
    } {44 14 14 14 14}] "
Every figure in this datasheet was taken at the sign-off corners below.

" [datasheet::list_table {Corner Process {AVDD (V)} {Temperature (C)} {Resistors and capacitors}} $cornerRows] "
"
    # Characteristics
    set tableRows {}
    foreach row $rows {
        lappend tableRows [datasheet::row_cells $row]
    }
    set arrayTable {}
    foreach row $arrayRows {
        lappend arrayTable [datasheet::row_cells $row]
    }
    set header {Row Limit Figure Unit {Worst at} Source Status}
    append text [datasheet::heading 4 {Electrical characteristics}] "
Every figure below comes from the whole sign-off run of commit $commit, whose values file is dated $dated. Each row gives its worst figure over the corners, the settings where it was found, and its source. Every bench of the core simulates the extracted layout of the drawn array etamir_scres in place of its schematic, and every other block is simulated as its schematic. A row marked model is judged on the real-number model or the trim logic, and a row marked routed logic on the trim logic's routed layout.

4.1 Core
--------

The rows of the macro's configuration are listed below.

" [datasheet::list_table $header $tableRows {30 12 10 7 17 12 12}] "
4.2 Drawn array
---------------

The drawn array has its own configuration, with DRC, LVS and the following row on its extracted layout.

" [datasheet::list_table $header $arrayTable {30 12 10 7 17 12 12}] "
"
    set unmet {}
    foreach row [concat $rows $arrayRows] {
        if {[dict get $row reason] ne ""} {
            set best [expr {[dict get $row figure] eq "" ? "not measured" : "[dict get $row figure] [dict get $row unit]"}]
            lappend unmet [list [dict get $row about] $best [dict get $row reason]]
        }
    }
    set parts {}
    dict for {key reason} $pending {
        if {[string first : $key] < 0} {
            lappend parts [list $key $reason]
        }
    }
    append text "4.3 Unmet rows
--------------

"
    if {$unmet eq ""} {
        append text "Every row of the specification is met.\n\n"
    } else {
        append text "The following rows are not met yet and stand open in the sign-off's pending list. No release is cut while one stands.

" [datasheet::list_table {Row {Best figure} Reason} $unmet {35 15 50}] "
"
    }
    if {$parts ne ""} {
        append text "The following parts of the specification are not built yet.

" [datasheet::list_table {Part Reason} $parts {25 75}] "
"
    }

    # Clock and reference
    set duty [datasheet::row_of $rows duty_shift]
    append text [datasheet::heading 5 {Clock and reference}] "
The output current is proportional to the CLK frequency and to VREF, so both must be as accurate as the application needs after trim. The tolerance of the crystal that drives CLK adds directly to the output error, and a VREF error of 1 mV moves every output by 0.2%.

CLK must run at 20 MHz with a duty cycle from 40 to 60%. Only its rising edges time the switched resistor, so in the sign-off run output 0 moved by at most [$n [expr {abs([dict get $duty figure])}]]% between 40 and 60% duty against 50% (worst at [dict get $duty where]).

VREF must be 0.5 V. Its pin is a high-impedance input that reaches the error amplifier's gate and the comparator's filter. Every testbench drives it through 1 kOhm with 10 pF on the pin, and the same source impedance is recommended.

"
    # Trim
    set codes {}
    foreach corner $datasheet::corners {
        lappend codes "[dict get $searched $corner] at $corner"
    }
    append text [datasheet::heading 6 {Trim procedure}] "
The output is trimmed once in production at 27 C and AVDD of 1.8 V, and the code is then fused. The steps are as follows.

#. Connect a 50 kOhm precision resistor from IOUT0 to VSS.
#. With the macro powered and PD_N high, raise TRIM_START.
#. Wait for TRIM_DONE, which rises 4096 CLK cycles (205 us) after TRIM_START.
#. Read TRIM_CODE. Reject the part if the code is 0 or 127, because a search that ends at either end of the range means an open or shorted trim resistor.
#. Fuse the code, and apply it as TRIM_WORD with TRIM_START held low.

AVDD ripple must stay below 10 mV p-p during trim. Ripple at IOUT0 reaches the comparator, whose input filters pass it below about 160 kHz, so a single strobe could otherwise decide a code wrongly by about three steps.

The search picks the code at which IOUT0 x 50 kOhm is nearest VREF, so the trimmed current is VREF / 50 kOhm whatever the spread of the capacitors, the clock and the mirror. In the sign-off run the searched codes were [join $codes {, }].

"
    append text [datasheet::heading 7 {Trim range}] "\n"
    if {$codeplot} {
        append text "The following plot gives output 0 against the trim code at each corner, from the real-number model's parameters fitted in the sign-off run, with the half unit in.

" [datasheet::image $plots/code.png "output current against trim code"] "
"
    } else {
        append text "The plot of output against trim code is not drawn, because the trim bench of this run printed no fitted model parameters.

"
    }

    # Wake-up
    set wake [datasheet::row_of $rows wakeup]
    append text [datasheet::heading 8 Wake-up] "
After PD_N rises every output settles to within 1% of its final value in at most [dict get $wake figure] us (worst at [dict get $wake where]). The following plot shows IOUT0 of the wake-up testbench at each corner, untrimmed at code 64, with the outputs at 1.0 V.

" [datasheet::image $plots/wake.png "IOUT0 after power-down release"] "
"
    # Drift
    set driftRows {}
    foreach corner $datasheet::corners {
        set values {}
        foreach point [dict get $drifts $corner points] {
            lappend values [lindex $point 3]
        }
        lappend driftRows [list $corner [$n [tcl::mathfunc::min {*}$values]] \
            [$n [tcl::mathfunc::max {*}$values]] [$n [dict get $drifts $corner tc]]]
    }
    append text [datasheet::heading 9 {Drift with the code held}] "
With the searched code held, output 0 was measured against its value at 27 C, 1.8 V and 0.5 V at -40 and 105 C, at AVDD of 1.62 and 1.98 V and with the output at 0.2 and 1.0 V. The following table gives the range at each corner and the temperature coefficient by the box method at 1.8 V.

" [datasheet::list_table {Corner {Least (%)} {Greatest (%)} {Temperature coefficient (ppm/C)}} $driftRows] "
The kit's MIM capacitor model has no temperature coefficient, so these figures leave out any temperature drift of the real capacitors, to which the output is directly proportional.

The following plot shows each condition, with solid lines at AVDD of 1.62 V, dashed lines at 1.98 V, round points at 0.2 V and square points at 1.0 V out.

" [datasheet::image $plots/drift.png "drift of IOUT0 over temperature"] "
"
    # Supply rejection
    set supplyRows {}
    foreach corner $datasheet::corners {
        lappend supplyRows [list $corner [$n [dict get $supplies $corner sweep]] \
            [$n [dict get $supplies $corner 10e6]] [$n [dict get $supplies $corner 20e6]]]
    }
    append text [datasheet::heading 10 {Supply rejection}] "
The outputs reject AVDD ripple because the error amplifier's PMOS driver ties the gate line to AVDD above the loop's bandwidth. The following table gives the worst output's ripple for 100 mV p-p of AVDD ripple, from a sweep of the averaged loop from 10 kHz to 2 MHz and from clocked transients of the core at 10 and 20 MHz. The specification's limit is 2% p-p.

" [datasheet::list_table {Corner {Sweep, 10 kHz to 2 MHz (% p-p)} {10 MHz (% p-p)} {20 MHz (% p-p)}} $supplyRows] "
A clocked transient at 10 kHz and tt (``make supply-slow``) gave [$n $slow]% p-p. The plot below shows output 0 of the sweep with the clocked points.

" [datasheet::image $plots/supply.png "output ripple against AVDD ripple frequency"] "
"
    # Noise
    set noiseRows {}
    foreach corner $datasheet::corners {
        set values [dict get $noises $corner]
        lappend noiseRows [list $corner [$n [dict get $values noise_1k_pa]] \
            [$n [dict get $values noise_10k_pa]] [$n [dict get $values noise_100k_pa]] \
            [$n [dict get $values noise_1k_1meg_na_rms]] \
            [$n [expr {0.1 * [dict get $values noise_1k_1meg_na_rms] / $datasheet::target}]]]
    }
    append text [datasheet::heading 11 {Noise estimate}] "
The noise of this clocked loop cannot be simulated directly, because ngspice has no periodic noise analysis. The figures below are an estimate from a .noise analysis of the averaged loop, in which a kit poly resistor of the switched resistor's DC value stands in for the banks, with each output at 0.5 V. The estimate assumes that the switched-capacitor resistor makes the thermal noise of the resistor it replaces, and it leaves out noise folded from around the 20 MHz clock. They come from $noiseRun, and each is the worst output.

" [datasheet::list_table {Corner {1 kHz (pA/sqrt(Hz))} {10 kHz (pA/sqrt(Hz))} {100 kHz (pA/sqrt(Hz))} {1 kHz to 1 MHz (nA rms)} {1 kHz to 1 MHz (% of 10 uA)}} $noiseRows] "
"
    # Departure
    append text [datasheet::heading 12 {Departure from the specification}] "
The specification gives the switched-capacitor resistor a fixed part of 1.6 pF. Each bank of this design has 1.2 pF of fixed plates, plus the wiring and switch capacitance of its plate node. With two banks each bank leaves node A carrying its peak while the loop holds its average, so a bank needs 1.844 pF instead of 2.0 pF, and the drawn array's parasitic capacitance lowers the fixed part needed further. With 1.6 pF the search code at cap high would fall below zero. The reason is given in the Etamir design review (findings R15 and R20) and in the Etamir design notes (section 2.2). The trimmed rows keep their limits of 1%.

"
    # Area
    append text [datasheet::heading 13 {Area and layout}] "
The drawn array etamir_scres measures [format %.1f $width] by [format %.1f $height] um, [datasheet::grouped $area] um^2 ($areaSource). The macro's full layout is not drawn, so no macro area is given. The schematics of the other blocks hold [datasheet::grouped $otherMim] um^2 of MIM plates, of which CB takes [datasheet::grouped $cbMim] um^2, and their transistors are not placed yet.

The following picture shows the drawn array.

" [datasheet::image $plots/layout.png "layout of etamir_scres"]
    return $text
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::generate [datasheet::options $argv]} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
    puts "wrote $message"
}
