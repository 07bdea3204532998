# ------------------------------------------------------------------------------
# deck.test  corners, headers and netlist pieces of hand-run decks
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]
set cases [file join $root tests cases deck]

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------

test corner-known {a corner with passives and parameters} -body {
    set corner [deck::corner [file join $cases limits.toml] cool]
    lmap key {process vdd temp cap res vddc vref} {dict get $corner $key}
} -result {ss 1.08 -20 wcs wcs 1.08 0.5}

test corner-plain {a corner without passives takes typical ones} -body {
    set corner [deck::corner [file join $cases limits.toml] plain]
    lmap key {process vdd temp cap res} {dict get $corner $key}
} -result {tt 1.2 27 typ typ}

test corner-stops-at-next-table {a key of a later table is not taken} -body {
    dict exists [deck::corner [file join $cases limits.toml] plain] vddc
} -result 0

test corner-unknown {an unknown corner fails} -body {
    deck::corner [file join $cases limits.toml] warm
} -returnCodes error -match glob -result {*no corner named warm*}

test corner-garbled {a parameter that is not a number fails} -body {
    deck::corner [file join $cases limits.toml] badparam
} -returnCodes error -match glob -result {*cannot be read*}

test corner-missing-key {a corner without vdd fails} -body {
    deck::corner [file join $cases limits.toml] novdd
} -returnCodes error -match glob -result {*has no vdd*}

test corner-missing-file {a missing limits file fails} -body {
    deck::corner [file join $cases absent.toml] cool
} -returnCodes error -match glob -result {*missing*}

# ------------------------------------------------------------------------------
# headers
# ------------------------------------------------------------------------------

test prepare-header {the header names the corner's models, temperature and parameters} -body {
    set dir [makeDirectory prepare]
    set corner [deck::corner [file join $cases limits.toml] cool]
    set channel [open [deck::prepare $corner $dir "method=trap reltol=5e-3"] r]
    set text [read $channel]
    close $channel
    list [regexp {cornerMOSlv.lib mos_ss\n} $text] [regexp {cornerCAP.lib cap_wcs\n} $text] \
        [regexp {\n.option method=trap reltol=5e-3\n} $text] [regexp {\n.temp -20\n} $text] \
        [regexp {\n.param vddc=1.08\n} $text] [file exists [file join $dir .spiceinit]]
} -result {1 1 1 1 1 1}

test prepare-no-parameters {a corner without vddc fails} -body {
    deck::prepare [deck::corner [file join $cases limits.toml] plain] [makeDirectory plain]
} -returnCodes error -match glob -result {*has no vddc*}

# ------------------------------------------------------------------------------
# netlist pieces
# ------------------------------------------------------------------------------

test extract-known {listed instances with their continuation lines, in file order} -body {
    deck::extract_cells [file join $cases top.spice] top {xc xa xb}
} -result {{xa a b cell1} {xb b c} {+ d cell2} {xc c d cell3}}

test extract-missing {an instance that is not there fails} -body {
    deck::extract_cells [file join $cases top.spice] top {xa xz}
} -returnCodes error -match glob -result {*no instance xz*}

test extract-twice {an instance that appears twice fails} -body {
    deck::extract_cells [file join $cases top.spice] top {xdup}
} -returnCodes error -match glob -result {*appears 2 times*}

test extract-other-subckt {instances of another subcircuit are not taken} -body {
    deck::extract_cells [file join $cases top.spice] top {xa xb}
    deck::extract_cells [file join $cases top.spice] after {xb}
} -result {{xb a b cell9}}

test extract-no-subckt {a missing subcircuit fails} -body {
    deck::extract_cells [file join $cases top.spice] bottom {xa}
} -returnCodes error -match glob -result {*no subcircuit bottom*}

test extract-missing-file {a missing netlist fails} -body {
    deck::extract_cells [file join $cases absent.spice] top {xa}
} -returnCodes error -match glob -result {*missing*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
