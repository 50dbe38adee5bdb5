# ============================================================================
# held.tcl    Settled core runs at a code held from 27 C
# ============================================================================

namespace eval held {
    variable folder ""
    variable netlist ""
    variable code ""
    variable scales [dict create]
}

# The corner's process at a given temperature and AVDD, with DVDD at its
# nominal 1.8 V
proc held::conditions {header temp avdd} {
    return "$header\n.temp $temp\n.param vdd=$avdd dvdd=1.8"
}

# CLK high time at half swing is width plus 1 ns of edges, in a 50 ns period
proc held::width_for {duty} {
    if {![string is double -strict $duty] || $duty <= 0.1 || $duty >= 0.9} {
        error "CLK duty '$duty' is outside 0.1 to 0.9"
    }
    return [format %.4gn [expr {$duty * 50.0 - 1.0}]]
}

# The code chosen at 27 C and 1.8 V on the corner's process, held by every
# later run, as a code fused at test serves the part in the field
proc held::choose {folder header netlist} {
    set held::folder $folder
    set held::netlist $netlist
    set held::scales [dict create]
    set held::code [fit::held_code $folder [held::conditions $header 27 1.8] $netlist 1.8 1.8]
    return $held::code
}

# Clocked-to-averaged ratio for a start at temp: the last run's at the
# same temperature, else the last run's at any, else the default. It moves
# by about 0.5% over temperature.
proc held::scale_for {temp} {
    set temp [expr {double($temp)}]
    if {[dict exists $held::scales $temp]} {
        return [dict get $held::scales $temp]
    }
    if {[dict size $held::scales] > 0} {
        return [lindex [dict values $held::scales] end]
    }
    return [core::start_ratio]
}

# Every output of a settled run at the held code, in uA
proc held::outputs {name temp conditions settings} {
    if {$held::code eq ""} {
        error "run $name has no held code"
    }
    set used [held::scale_for $temp]
    set found [core::settled_outputs $held::folder $name $conditions $held::netlist \
        [dict merge [list word $held::code half 1] $settings] $core::length "" "" {} $used]
    set ratio [expr {$used * [dict get $found iout0_ua] / [core::averaged_ua $held::folder $name]}]
    # unset first, so that the dict's last entry is the latest run's
    dict unset held::scales [expr {double($temp)}]
    dict set held::scales [expr {double($temp)}] $ratio
    return [lmap out {0 1 2 3} {dict get $found iout${out}_ua}]
}

# Change of each value against its base, in %
proc held::shifts {values bases} {
    if {[llength $values] != [llength $bases] || [llength $values] == 0} {
        error "[llength $values] values against [llength $bases] bases"
    }
    set shifts {}
    foreach value $values base $bases {
        if {![string is double -strict $value] || ![string is double -strict $base] ||
                [string match -nocase *n* "$value$base"] || $base == 0} {
            error "shift of '$value' against '$base'"
        }
        lappend shifts [expr {100.0 * ($value - $base) / $base}]
    }
    return $shifts
}
