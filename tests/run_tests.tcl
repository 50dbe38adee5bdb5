#!/usr/bin/env tclsh
# ============================================================================
# run_tests.tcl    Runs every test file of the project
# ============================================================================

source [file join [file dirname [info script]] testing.tcl]

foreach path [lsort [glob [file join [file dirname [info script]] test_*.tcl]]] {
    puts "== [file tail $path]"
    source $path
}

puts "tests: $::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
