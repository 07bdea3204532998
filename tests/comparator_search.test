# ------------------------------------------------------------------------------
# comparator_search.test  known answers for the comparator bench search
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches comparator.sp]
set work  [file join $root build comparator_search]

# The stand-in is placed ahead of the bench's include, so ngspice keeps it and
# skips the transistor cell of the same name. The bench still needs the file
# for its load inverters, and the bias and clock generator cells that feed it.
set standin {
.subckt comparator vdda vss inp inn refp refn vcm vrst ps pse pa lat dp dn q qb
bsel sel 0 v = 0.5*(1 + tanh((v(refp) - v(refn))/0.01))
bup  up  0 v = 0.5*(1 + tanh((v(inp) - v(inn) - (v(refp) - v(refn))/4 - offh*v(sel) - offl*(1 - v(sel)))/1e-5))
bon  on  0 v = 0.5*(1 + tanh((v(lat) - 0.6)/0.02))
bdpi dpi 0 v = 1.2*live*v(on)*v(up)
bdni dni 0 v = 1.2*live*v(on)*(1 - v(up))
rpf dpi dpf {delh/0.693147}
cpf dpf 0 1
rps dpi dps {dell/0.693147}
cps dps 0 1
rnf dni dnf {delh/0.693147}
cnf dnf 0 1
rns dni dns {dell/0.693147}
cns dns 0 1
bdp dp 0 v = v(sel)*v(dpf) + (1 - v(sel))*v(dps)
bdn dn 0 v = v(sel)*v(dnf) + (1 - v(sel))*v(dns)
bq  q  0 v = 1.2*live*(qflip + (1 - 2*qflip)*v(up))
bqb qb 0 v = 1.2*live*(1 - qflip - (1 - 2*qflip)*v(up))
.ends comparator
}

# ------------------------------------------------------------------------------
# one bench run on the stand-in
# ------------------------------------------------------------------------------
# Returns the figures as a dict, plus the key refused when the bench printed
# its own refusal. The header mirrors the one that signoff puts ahead of a
# deck at the typical corner.

proc run_bench {name params} {
    global bench work standin
    set fh [open $bench]
    set text [read $fh]
    close $fh
    set cells [file join [file dirname [file dirname $bench]] spice]
    set text [string map [list ../spice/ $cells/] $text]

    file mkdir $work
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
    set deck "comparator search test, $name\n"
    append deck ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n"
    append deck ".param vdd=1.2 vddc=1.2 vref=0.5\n.temp 27\n"
    append deck ".options method=gear reltol=1e-4\n"
    append deck ".param offh=0 offl=0 delh=0.2n dell=0.2n live=1 qflip=0\n"
    append deck ".param $params\n$standin\n"
    append deck [join [lrange [split $text \n] 1 end] \n]
    set fh [open [file join $work $name.sp] w]
    puts $fh $deck
    close $fh

    set log [file join $work $name.log]
    set here [pwd]
    cd $work
    catch {exec env PDK=ihp-sg13g2 ngspice -b $name.sp >& $log}
    cd $here
    set fh [open $log]
    set lines [split [read $fh] \n]
    close $fh
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
        if {[string match "comparator bench: * no figures printed" $line]} {
            dict set figures refused 1
        }
    }
    return $figures
}

proc near {figures key expected tolerance} {
    if {![dict exists $figures $key]} { return "no $key" }
    set value [dict get $figures $key]
    if {![string is double -strict $value]} { return "$key = $value" }
    expr {abs($value - $expected) <= $tolerance}
}

proc refused {figures} {
    expr {[dict exists $figures refused] && ![dict exists $figures threshold_error_high_mv]
          && ![dict exists $figures threshold_error_low_mv]}
}

# ------------------------------------------------------------------------------
# known thresholds and delays, in both orders
# ------------------------------------------------------------------------------
# 7.3 mV and -19.1 mV lie off the 1 mV grid of the search, so a result within
# 0.6 mV shows that the last step was kept. The slower comparator takes 0.5 ns
# and the faster 0.2 ns, so the worst has to come from the slower one.

set offsets_a [run_bench offsets_a "offh=0.0073 offl=-0.0191 delh=0.2n dell=0.5n"]
set offsets_b [run_bench offsets_b "offh=-0.0191 offl=0.0073 delh=0.5n dell=0.2n"]

test threshold-high-a {high threshold +7.3 mV} -body {
    near $offsets_a threshold_error_high_mv 7.3 0.6
} -result 1

test threshold-low-a {low threshold -19.1 mV} -body {
    near $offsets_a threshold_error_low_mv -19.1 0.6
} -result 1

test delay-low-slower {the slower low comparator sets the delay} -body {
    near $offsets_a decision_delay_ns 0.5 0.02
} -result 1

test threshold-high-b {high threshold -19.1 mV} -body {
    near $offsets_b threshold_error_high_mv -19.1 0.6
} -result 1

test threshold-low-b {low threshold +7.3 mV} -body {
    near $offsets_b threshold_error_low_mv 7.3 0.6
} -result 1

test delay-high-slower {the slower high comparator sets the delay} -body {
    near $offsets_b decision_delay_ns 0.5 0.02
} -result 1

test clean-latch {a stand-in that holds its decision shows no latch error} -body {
    near $offsets_a latch_errors 0 0
} -result 1

# ------------------------------------------------------------------------------
# inputs that must not give figures
# ------------------------------------------------------------------------------

test above-bracket {a threshold above the bracket is refused} -body {
    refused [run_bench above_range "offh=0.2"]
} -result 1

test below-bracket {a threshold below the bracket is refused} -body {
    refused [run_bench below_range "offl=-0.2"]
} -result 1

test never-decides {a comparator that never decides is refused} -body {
    refused [run_bench dead "live=0"]
} -result 1

# A hold latch that stores the opposite of dp disagrees once per comparator in
# each of the eight search steps. The thresholds lie off the search grid, so no
# step meets a stand-in exactly at its threshold, where dp and dn tie.
test hold-latch-inverted {a hold latch storing the wrong value is counted} -body {
    near [run_bench inverted "offh=0.0073 offl=-0.0191 qflip=1"] latch_errors 16 0
} -result 1

test bench-missing {a missing bench deck fails} -body {
    set saved $bench
    set bench [file join $work absent.sp]
    catch {run_bench absent ""} message
    set bench $saved
    string match "*no such file*" $message
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
