# ============================================================================
# test_offset.tcl    Offset bench against comparators with known offsets
# ============================================================================

source [file join [file dirname [info script]] .. scripts spice.tcl]

set benchDir [file join [file dirname [info script]] .. benches]
set caseDir [file join [file dirname [info script]] cases]
set workDir [file join [pwd] build tests offset]
file mkdir $workDir

# The offset deck behind a plain header, with the stub's offset set on its
# instance
proc offset_run {name offset} {
    global benchDir caseDir workDir
    set deck [read_file [file join $benchDir offset.sp]]
    set model [read_file [file join $caseDir stub_comparator.spice]]
    set deck [regsub -line {^(XCMP .* etamir_comparator)$} $deck "\\1 offset=$offset"]
    set title [lindex [split $deck "\n"] 0]
    set body [join [lrange [split $deck "\n"] 1 end] "\n"]
    set text "$title\n.param vdd=1.8\n$model\n$body"
    return [spice::run $workDir $name $text {offset_mv}]
}

check "a 0.37 mV offset reads 0.37 mV" {
    expect_near [dict get [offset_run positive 0.37m] offset_mv] 0.37 0.005
}

check "a negative offset keeps its sign" {
    expect_near [dict get [offset_run negative -0.52m] offset_mv] -0.52 0.005
}

check "offsets of 0.2 and 0.4 mV read in their own ratio" {
    set small [dict get [offset_run small 0.2m] offset_mv]
    set large [dict get [offset_run large 0.4m] offset_mv]
    expect_near [expr {$large / $small}] 2.0 0.05
}

check "a comparator that never switches gives no figure" {
    expect_error "*missing*" {offset_run stuck 50m}
}
