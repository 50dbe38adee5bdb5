# ============================================================================
# test_spice.tcl    Figure parsing of ngspice logs
# ============================================================================

source [file join [file dirname [info script]] .. scripts spice.tcl]

check "figures are read by name" {
    set text "Circuit: x\ncomp_v = 1.79\niout_ua = 1.0e+01\nother = 3\n"
    set found [spice::figures $text {comp_v iout_ua}]
    expect_near [dict get $found comp_v] 1.79 1e-9
    expect_near [dict get $found iout_ua] 10.0 1e-9
}

check "a missing figure fails" {
    expect_error "*missing*" {spice::figures "comp_v = 1.0\n" {comp_v iout_ua}}
}

check "a garbled figure fails" {
    expect_error "*not a number*" {spice::figures "iout_ua = nan?\n" {iout_ua}}
    expect_error "*not a number*" {spice::figures "iout_ua = nan\n" {iout_ua}}
    expect_error "*not a number*" {spice::figures "iout_ua = -Inf\n" {iout_ua}}
}

check "a figure printed twice fails" {
    expect_error "*twice*" {spice::figures "iout_ua = 1\niout_ua = 2\n" {iout_ua}}
}

check "a failed ngspice run fails" {
    set folder [file join [pwd] build tests spice]
    file mkdir $folder
    set deck "* broken deck\nR1 a 0 1k\n.control\nop\nmeas op v1 find v(nonexistent)\n.endc\n.end\n"
    expect_error "*" {spice::run $folder broken $deck {v1}}
}

check "a good ngspice run gives its figure" {
    set folder [file join [pwd] build tests spice]
    file mkdir $folder
    set deck "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = \$&vb\"\n.endc\n.end\n"
    set found [spice::run $folder divider $deck {vb}]
    expect_near [dict get $found vb] 1.5 1e-6
}
