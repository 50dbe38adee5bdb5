# ============================================================================
# spice.tcl    Deck writing, ngspice runs and figure parsing
# ============================================================================

namespace eval spice {}

# Checks that signoff set each environment variable that a command bench
# needs, else stops the bench with an error naming the first one missing
proc spice::require {script names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            puts stderr "$script: $name is not set"
            exit 1
        }
    }
}

# Whole text of a file
proc spice::file_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Reads "name = number" lines. Every figure named in wanted must be there
# exactly once with a number, else the run counts as failed.
proc spice::figures {text wanted} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $wanted} {
                continue
            }
            if {[dict exists $found $name]} {
                error "figure $name printed twice"
            }
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "figure $name reads '$value', not a number"
            }
            dict set found $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "figure $name missing from the run"
        }
    }
    return $found
}

# Writes a deck into the run folder, runs ngspice on one thread, and
# returns the figures named in wanted
proc spice::run {folder name deck wanted} {
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $folder $name.log]
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set handle [open $init w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $handle
    }
    # ngspice reads .spiceinit from the folder it starts in
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $log} message options]
    cd $here
    if {$status} {
        error "ngspice failed on $name ([lindex [dict get $options -errorcode] 0]), see $log"
    }
    set handle [open $log r]
    set text [::read $handle]
    close $handle
    foreach pattern {{^\s*Error} {failed!} {singular matrix} {Timestep too small}} {
        if {[regexp -line -nocase $pattern $text]} {
            error "ngspice reported '[string trim $pattern {^\\s*}]' on $name, see $log"
        }
    }
    return [spice::figures $text $wanted]
}
