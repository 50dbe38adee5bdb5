# ============================================================================
# testing.tcl    Minimal assertion helpers for the project's Tcl tests
# ============================================================================

set ::passed 0
set ::failed 0

proc check {name body} {
    if {[catch {uplevel 1 $body} message]} {
        incr ::failed
        puts "FAIL $name: $message"
    } else {
        incr ::passed
        puts "ok   $name"
    }
}

proc expect_near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance} {
        error "got $actual, expected $expected within $tolerance"
    }
}

proc expect_equal {actual expected} {
    if {$actual ne $expected} {
        error "got '$actual', expected '$expected'"
    }
}

proc expect_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
