# ------------------------------------------------------------------------------
# loop_post.tcl  phase margins of the MDAC loop benches
# ------------------------------------------------------------------------------

source [file join [pwd] scripts measure.tcl]

namespace eval loop {
    variable cases {zero full}
}

# ------------------------------------------------------------------------------
# one loop
# ------------------------------------------------------------------------------
# Returns the phase margin, the unity-gain frequency in MHz and the DC loop
# gain in dB of one data file.

proc loop::figures {path} {
    lassign [measure::read_columns $path {0 1 2}] freqs real imag
    set margin [measure::phase_margin $freqs $real $imag]
    set unity [measure::unity_frequency $freqs $real $imag]
    set dc [expr {20.0 * log10(hypot([lindex $real 0], [lindex $imag 0]))}]
    return [list $margin [expr {$unity / 1e6}] $dc]
}

# ------------------------------------------------------------------------------
# every loop of a bench
# ------------------------------------------------------------------------------
# The differential and common-mode loops are read at each residue, and the two
# booster loops at each residue unless boosters is 0. Returns a list of name
# and value pairs, the worst first.

proc loop::table {folder {boosters 1}} {
    variable cases
    set rows {}
    set worst {}

    foreach {loop name} {diff phase_margin cm cm_phase_margin} {
        set margins {}
        foreach case $cases {
            lassign [figures [file join $folder loop_${loop}_$case.txt]] margin unity dc
            lappend margins $margin
            lappend rows ${name}_${case}_deg $margin
            lappend rows [string map {phase_margin unity_gain} $name]_${case}_mhz $unity
            lappend rows [string map {phase_margin dc_loop_gain} $name]_${case}_db $dc
        }
        lappend worst ${name}_deg [tcl::mathfunc::min {*}$margins]
    }
    if {!$boosters} {
        return [concat $worst $rows]
    }

    set margins {}
    set unities {}
    set gains {}
    foreach case $cases {
        set pair {}
        foreach side {p n} {
            lassign [figures [file join $folder loop_boost${side}_$case.txt]] margin unity dc
            lappend pair $margin
            lappend unities $unity
            lappend gains $dc
        }
        lappend rows booster_phase_margin_${case}_deg [tcl::mathfunc::min {*}$pair]
        lappend margins {*}$pair
    }
    lappend worst booster_phase_margin_deg [tcl::mathfunc::min {*}$margins]
    lappend rows booster_unity_gain_mhz [tcl::mathfunc::min {*}$unities]
    lappend rows booster_dc_loop_gain_db [tcl::mathfunc::min {*}$gains]

    return [concat $worst $rows]
}

# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
# An optional word names the stage, and prefixes every figure (stage2_...).
# --without-boosters leaves the booster loops out, for a bench that does not
# break them.

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "loop_post: SIGNOFF_DIR is not set"
    exit 1
}
set boosters 1
if {[set index [lsearch -exact $argv --without-boosters]] >= 0} {
    set boosters 0
    set argv [lreplace $argv $index $index]
}
set prefix ""
if {[llength $argv] > 1 || ([llength $argv] == 1 && ![regexp {^[a-z][a-z0-9]*$} [lindex $argv 0]])} {
    puts stderr "loop_post: the arguments are a lower-case stage name and --without-boosters, got '$argv'"
    exit 1
}
if {[llength $argv] == 1} {
    set prefix "[lindex $argv 0]_"
}

if {[catch {loop::table $env(SIGNOFF_DIR) $boosters} table]} {
    puts stderr "loop_post: $table"
    exit 1
}
foreach {name value} $table {
    set digits [expr {[string match *_mhz $name] ? 1 : 2}]
    puts [format "%s%s = %.${digits}f" $prefix $name $value]
}
