# ============================================================================
# model.tcl    Trim searches on the real-number model in Icarus
# ============================================================================

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Every parameter set carries exactly these, in SI units
    variable names {
        vref f_clk cb c_zero c_bit0 c_bit1 c_bit2 c_bit3 c_bit4 c_bit5 c_bit6
        c_half gain ripple delay tau offset filter_tau r_trim
    }

    # Parameters that must be above zero. The offset may take either sign,
    # and the rest may be zero.
    variable positive {vref f_clk cb c_zero gain tau filter_tau r_trim}
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
proc model::check {parameters} {
    variable names
    variable positive
    if {[catch {dict size $parameters}]} {
        error "model parameters are not a dict: '$parameters'"
    }
    foreach name [dict keys $parameters] {
        if {$name ni $names} {
            error "unknown model parameter '$name'"
        }
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model parameter $name is missing"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model parameter $name reads '$value', not a number"
        }
        if {($name in $positive && $value <= 0) || ($name ne "offset" && $value < 0)} {
            error "model parameter $name is $value, out of range"
        }
    }
}

# Text of parameters.svh, one localparam a line. extra holds integer
# settings of the bench (stuck).
proc model::header {parameters {extra {}}} {
    variable names
    model::check $parameters
    set text ""
    foreach name $names {
        append text [format "localparam real %-10s = %.10g;\n" $name [dict get $parameters $name]]
    }
    dict for {name value} $extra {
        if {![string is integer -strict $value]} {
            error "bench setting $name reads '$value', not an integer"
        }
        append text [format "localparam int  %-10s = %d;\n" $name $value]
    }
    return $text
}

# Settled output at one code, the same equation as the model's (used to
# place a target between two codes)
proc model::current {parameters code half} {
    model::check $parameters
    dict with parameters {}
    set cs $c_zero
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            set cs [expr {$cs + [set c_bit$bit]}]
        }
    }
    set cs [expr {$cs + $half * $c_half}]
    return [expr {$gain * $vref * $f_clk * $cs / (2.0 * (1.0 - $cs / (2.0 * ($cb + $cs))))}]
}

# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------
# Compiles the model, the search logic and one bench with the parameters
# written into folder, and returns the simulation image
proc model::compile {folder bench parameters {extra {}}} {
    variable root
    file mkdir $folder
    set handle [open [file join $folder parameters.svh] w]
    puts -nonewline $handle [model::header $parameters $extra]
    close $handle

    set image [file join $folder [file rootname [file tail $bench]].vvp]
    set log [file join $folder compile.log]
    file delete $image
    set sources [list [file join $root model etamir.sv] [file join $root rtl etamir_trim.sv] $bench]
    if {[catch {exec iverilog -g2012 -I $folder -o $image {*}$sources >& $log}]} {
        error "iverilog failed on [file tail $bench], see $log"
    }
    if {[regexp -line -nocase {\m(error|sorry|fatal)\M} [model::text $log]]} {
        error "iverilog reported an error on [file tail $bench], see $log"
    }
    return $image
}

# Runs an image with plusargs and returns its printed output. A $fatal or
# any error stops the run with a Tcl error.
proc model::simulate {image name {plusargs {}}} {
    set log [file join [file dirname $image] $name.log]
    if {[catch {exec vvp -n $image {*}$plusargs >& $log}]} {
        error "vvp failed on $name, see $log" {} [list MODEL FAILED $log]
    }
    set text [model::text $log]
    if {[regexp -line -nocase {\m(error|sorry|fatal)\M} $text]} {
        error "vvp reported an error on $name, see $log" {} [list MODEL FAILED $log]
    }
    if {![regexp -line {\$finish called} $text]} {
        error "vvp run $name did not reach its end, see $log" {} [list MODEL FAILED $log]
    }
    return $text
}

proc model::text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Reads "name = number" lines. Each wanted name must appear exactly once,
# as an integer when listed in integers, else as a real number.
proc model::figures {text wanted {integers {}}} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice"
        }
        if {$name in $integers} {
            if {![string is integer -strict $value]} {
                error "figure $name reads '$value', not an integer"
            }
        } elseif {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "figure $name reads '$value', not a number"
        }
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "figure $name missing from the run"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# One search from power-down release with TRIM_WORD at 64. Returns code,
# best_code, search_error_codes, iout_ua and done_us, all printed by the
# Icarus run.
proc model::search {folder parameters} {
    variable root
    set image [model::compile $folder [file join $root benches logic_search.sv] $parameters]
    set log [file join $folder search.log]
    if {[catch {model::simulate $image search} message options]} {
        if {[file exists $log] && [regexp {search not done} [model::text $log]]} {
            error "search did not finish, see $log" {} [list MODEL UNFINISHED $log]
        }
        return -options $options $message
    }
    set integers {code best_code search_error_codes}
    set found [model::figures [model::text $log] [concat $integers iout_ua done_us] $integers]
    dict with found {
        if {$code < 0 || $code > 127 || $best_code < 0 || $best_code > 127} {
            error "search printed code $code and best code $best_code, outside 0 to 127"
        }
        if {$search_error_codes != $code - $best_code} {
            error "search error $search_error_codes is not code $code less best code $best_code"
        }
    }
    return $found
}
