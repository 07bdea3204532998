# ------------------------------------------------------------------------------
# calibrate_stage3.tcl  stage-3 weights read through stages 4 to 6
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] converter.tcl]
source [file join $converter_root scripts calibration.tcl]
source [file join $converter_root scripts deck.tcl]

namespace eval stage3 {
    variable root $::converter_root
    variable configs {Z A B C}

    # first conversion of the short deck, cal_start of the whole converter
    variable startup 6
    variable cal_start 8

    # cal_en, inj_pos, inj_neg, force_en, force_hi, force_lo, as in the logic
    variable control {
        Z {1 0 0 1 0 1}
        A {1 1 0 1 1 1}
        B {1 1 0 1 0 1}
        C {1 0 1 1 0 1}
    }

    # A decision is judged against its input only beyond these margins, which
    # cover the comparators' systematic threshold errors (flash q0 and q2 up
    # to 30 mV at ss_cold) and the dither step errors of q1.
    variable stage_margin 0.04
    variable flash_margin 0.02

    # bridge delay and d_cosim delay of the logic, then its 100 ps output edge
    variable logic_delay 0.11e-9
    variable logic_edge  0.1e-9
}

# ------------------------------------------------------------------------------
# corner and files
# ------------------------------------------------------------------------------

proc stage3::setup {argv} {
    variable root
    set options [dict create corner tt reltol 5e-3 extra "" dir "" whole 0 read 0]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --corner { dict set options corner [lindex $argv [incr i]] }
            --reltol { dict set options reltol [lindex $argv [incr i]] }
            --dir    { dict set options dir [file normalize [lindex $argv [incr i]]] }
            --extra  { dict set options extra [lindex $argv [incr i]] }
            --whole  { dict set options whole 1 }
            --read   { dict set options read 1 }
            default  { error "unknown option [lindex $argv $i]" }
        }
    }
    if {![string is double -strict [dict get $options reltol]] || [dict get $options reltol] <= 0} {
        error "reltol '[dict get $options reltol]' is not a positive number"
    }
    set corner [deck::corner [file join $root signoff bripipe.limits.toml] [dict get $options corner]]
    if {[dict get $options dir] eq ""} {
        set name [dict get $options corner]_[dict get $options reltol]
        if {[dict get $options extra] ne ""} {
            append name _[regsub -all {[^a-z0-9.]+} [string tolower [dict get $options extra]] _]
        }
        if {[dict get $options whole]} {
            append name _whole
        }
        dict set options dir [file join $root build stage3_cal $name]
    }
    set header [deck::prepare $corner [dict get $options dir]]
    dict set options header $header
    dict set options netlist ""
    foreach key {vdd vddc vref} {
        dict set options $key [dict get $corner $key]
    }
    return $options
}

# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------
# The clock generator, bias, stage 3 to 6, flash, their control inverters and
# wire loads are taken from the converter top as they stand, so that the bench
# follows it. Stage 3's input becomes a port.

proc stage3::backend {} {
    variable root
    set names {xclock xbias xs3 xs4 xs5 xs6 xfl xcref xcvcm}
    for {set i 12} {$i <= 20} {incr i} {
        lappend names xin$i xbuf$i
    }
    # every wire load but those of the input, stages 1 and 2 and their decisions
    foreach i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 19 20 21 22 23 24 25 26 27 28 33 34 35 36 37 38 39 40 41 42 43} {
        lappend names xw$i
    }
    set lines [list ".subckt backend3 vdda vddc vss r2p r2n refp refn vcm ibias clk"]
    lappend lines "+ [lreverse [converter::bus dec 4 14]] [lreverse [converter::bus ctl 12 20]] lclk"
    lappend lines {*}[deck::extract_cells [file join $root spice bripipe.spice] bripipe $names]
    lappend lines ".ends backend3"
    return $lines
}

# ------------------------------------------------------------------------------
# controls
# ------------------------------------------------------------------------------
# Conversion j (0 to 15) is stage 3's sample in period startup + j, in
# configuration Z, A, B or C as j / 4. The flash converts it two periods later
# with the dither counter at (j + 2) mod 4, as in the calibrate bench, and den
# is set from the period before the first conversion on.

proc stage3::levels {line periods} {
    variable startup
    variable control
    variable configs
    set levels {}
    for {set n 0} {$n < $periods} {incr n} {
        set j [expr {$n - $startup}]
        if {$line < 6} {
            if {$j >= 0 && $j < 16} {
                lappend levels [lindex [dict get $control [lindex $configs [expr {$j / 4}]]] $line]
            } else {
                lappend levels 0
            }
        } else {
            set den [expr {$n >= $startup - 1}]
            set dither [expr {($n - $startup) % 4}]
            switch $line {
                6 { lappend levels [expr {$den * ($dither & 1)}] }
                7 { lappend levels [expr {$den * ($dither >> 1)}] }
                8 { lappend levels $den }
            }
        }
    }
    return $levels
}

proc stage3::control_pwl {levels delay vddc} {
    variable logic_delay
    variable logic_edge
    set points [list 0 [expr {[lindex $levels 0] * $vddc}]]
    for {set n 1} {$n < [llength $levels]} {incr n} {
        set level [lindex $levels $n]
        if {$level == [lindex $levels [expr {$n - 1}]]} { continue }
        set t [expr {[converter::time_of $n] + $delay + $logic_delay}]
        lappend points $t [lindex $points end] [expr {$t + $logic_edge}] [expr {$level * $vddc}]
    }
    converter::pwl_text $points
}

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

proc stage3::simulator {options} {
    string trim "[converter::options [dict get $options reltol]] [dict get $options extra]"
}

proc stage3::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# Three periods of the clock generator with the converter's phase loads, to
# place the control edges after lclk as the logic does.
proc stage3::clock_deck {options} {
    variable root
    set lines [list "* calibrate_stage3: logic clock delay" \
        ".include [dict get $options header]" \
        ".include [file join $root spice clockgen.spice]" \
        ".option [simulator $options]" \
        ".subckt clocks vddc vss clk lclk"]
    lappend lines {*}[deck::extract_cells [file join $root spice bripipe.spice] bripipe \
        {xclock xw0 xw1 xw2 xw3 xw4 xw5}]
    lappend lines ".ends clocks" \
        "xclocks vddc 0 clk lclk clocks" \
        "vsupc  vddc_src 0 dc {vddc}" \
        "rsupc  vddc_src vddc 0.2" \
        "vclk   clk_src 0 [converter::clock_source]" \
        "rclk   clk_src clk 50" \
        [format ".ic v(vddc)=%g v(vddc_src)=%g" [dict get $options vddc] [dict get $options vddc]] \
        ".control" "set num_threads=1" "set wr_singlescale" \
        "save v(lclk)" \
        "tran 0.5n [format %.6g [converter::time_of 3]] uic" \
        "wrdata lclk.data v(lclk)" \
        "rusage time" ".endc" ".end"
    write [file join [dict get $options dir] clock.sp] $lines
}

# Nodes read after the run, named alike in both decks
proc stage3::nodes {} {
    set nodes [list lclk xadc.p1e xadc.p2e]
    lappend nodes {*}[lreverse [converter::bus dec 4 14]] {*}[lreverse [converter::bus ctl 12 20]]
    foreach stage {3 4 5 6} {
        lappend nodes xadc.r${stage}p xadc.r${stage}n
    }
    lappend nodes xadc.xfl.lvl0 xadc.xfl.lvl1
    return $nodes
}

proc stage3::deck {options delay periods} {
    variable root
    set vddc [dict get $options vddc]
    set lines [list "* calibrate_stage3: stage-3 calibration through stages 4 to 6 and the flash" \
        ".include [dict get $options header]"]
    foreach file {stage3 flash2 clockgen bias} {
        lappend lines ".include [file join $root spice $file.spice]"
    }
    lappend lines ".option [simulator $options]" ""
    lappend lines {*}[backend] ""

    lappend lines "xadc vdda vddc 0 r2p r2n refp refn vcm ibias clk"
    lappend lines "+ [lreverse [converter::bus dec 4 14]]"
    lappend lines "+ [lreverse [converter::bus ctl 12 20]] lclk backend3" ""
    lappend lines {*}[converter::sources "dc 0"] ""

    lappend lines "* stage-3 input at vcm through 50 ohm per side"
    lappend lines "vin3   in3_src 0 dc 0.55"
    lappend lines "rin3p  in3_src r2p 50"
    lappend lines "rin3n  in3_src r2n 50" ""

    lappend lines "* logic outputs"
    for {set line 0} {$line < 9} {incr line} {
        lappend lines "vctl[expr {12 + $line}] ctl[expr {12 + $line}] 0 [control_pwl [levels $line $periods] $delay $vddc]"
    }
    lappend lines ""
    lappend lines {*}[converter::initial $options {3 4 5 6}] ""

    set vectors [lmap node [nodes] {string cat "v($node)"}]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" \
        "save $vectors" \
        "tran 0.5n [format %.6g [dict get $options stop]] uic" \
        "wrdata stage3.data $vectors" \
        "rusage time" ".endc" ".end"
    write [file join [dict get $options dir] stage3.sp] $lines
}

# The whole converter with its logic, from reset and cal_start as in the
# calibrate bench but with a shorter start-up, up to the flash decision of
# stage 3's last conversion.
proc stage3::whole_deck {options} {
    variable cal_start
    set start [converter::time_of $cal_start]
    set vectors [lmap node [nodes] {string cat "v($node)"}]
    set body [dict create \
        name      stage3_whole \
        options   [simulator $options] \
        vinp      "dc 0.55" \
        vinn      "dc 0.55" \
        ripple    "dc 0" \
        rst_n     "pwl(0 0 60n 0 60.5n {vddc})" \
        cal_start [format "pwl(0 0 %.6g 0 %.6g {vddc} %.6g {vddc} %.6g 0)" \
                      [expr {$start - 20e-9}] [expr {$start - 19.5e-9}] \
                      [expr {$start + 30e-9}] [expr {$start + 30.5e-9}]] \
        stop      [dict get $options stop] \
        save      [join $vectors] \
        extra     [converter::initial $options] \
        writes    [list "wrdata stage3.data [join $vectors]"]]
    converter::deck $options "calibrate_stage3: stage-3 calibration in the whole converter" $body
}

# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------

# The crossing of a list that falls in a window; none or two fail.
proc stage3::edge_in {edges from to what} {
    set found {}
    foreach t $edges {
        if {$t >= $from && $t < $to} { lappend found $t }
    }
    if {[llength $found] != 1} {
        error "[llength $found] edges of $what between $from and $to s"
    }
    lindex $found 0
}

proc stage3::differential {data p n t} {
    expr {[measure::value_at [dict get $data time] [dict get $data $p] $t]
        - [measure::value_at [dict get $data time] [dict get $data $n] $t]}
}

proc stage3::read_data {path nodes} {
    set columns {}
    for {set i 0} {$i <= [llength $nodes]} {incr i} { lappend columns $i }
    set lists [measure::read_columns $path $columns]
    set data [dict create time [lindex $lists 0]]
    foreach node $nodes list [lrange $lists 1 end] {
        dict set data $node $list
    }
    return $data
}

# Per conversion: decisions taken at the lclk edges on which the logic takes
# them, the back-end code, and the residues at the next stage's sampling edge.
proc stage3::conversions {options data first} {
    variable configs
    variable control
    variable stage_margin
    variable flash_margin
    set vddc [dict get $options vddc]
    set times [dict get $data time]
    set rises [calibration::crossings $times [dict get $data lclk] [expr {0.5 * $vddc}] rise]
    set falls [calibration::crossings $times [dict get $data lclk] [expr {0.5 * $vddc}] fall]
    set p1e [calibration::crossings $times [dict get $data xadc.p1e] [expr {0.5 * $vddc}] fall]
    set p2e [calibration::crossings $times [dict get $data xadc.p2e] [expr {0.5 * $vddc}] fall]

    set rows {}
    for {set j 0} {$j < 16} {incr j} {
        set n [expr {$first + $j}]
        set t0 [converter::time_of [expr {$n + 1}]]
        set t1 [converter::time_of [expr {$n + 2}]]
        set t2 [converter::time_of [expr {$n + 3}]]
        set fall4  [edge_in $falls [expr {$t0 + 15e-9}] [expr {$t0 + 40e-9}] "lclk falling"]
        set rise5  [edge_in $rises [expr {$t1 - 5e-9}] [expr {$t1 + 10e-9}] "lclk rising"]
        set fall6  [edge_in $falls [expr {$t1 + 15e-9}] [expr {$t1 + 40e-9}] "lclk falling"]
        set riseq  [edge_in $rises [expr {$t2 - 5e-9}] [expr {$t2 + 10e-9}] "lclk rising"]
        set take3  [edge_in $p2e [expr {$t0 - 15e-9}] [expr {$t0 + 10e-9}] "p2e falling"]
        set take4  [edge_in $p1e [expr {$t0 + 10e-9}] [expr {$t0 + 35e-9}] "p1e falling"]
        set take5  [edge_in $p2e [expr {$t1 - 15e-9}] [expr {$t1 + 10e-9}] "p2e falling"]
        set take6  [edge_in $p1e [expr {$t1 + 10e-9}] [expr {$t1 + 35e-9}] "p1e falling"]

        set decisions {}
        foreach {name t} [list dec6 $fall4 dec7 $fall4 dec8 $rise5 dec9 $rise5 \
                dec10 $fall6 dec11 $fall6 dec12 $riseq dec13 $riseq dec14 $riseq] {
            lappend decisions [calibration::level $times [dict get $data $name] $t $vddc $name]
        }
        # controls as the stages see them, mid-way through their sampling phase
        set config [lindex $configs [expr {$j / 4}]]
        set bits {}
        foreach line {12 13 14 15 16 17} {
            lappend bits [calibration::level $times [dict get $data ctl$line] \
                [expr {[converter::time_of $n] + 10e-9}] $vddc ctl$line]
        }
        if {$bits ne [dict get $control $config]} {
            error "conversion $j: stage-3 controls are $bits, not those of $config"
        }
        set flash [expr {[converter::time_of [expr {$n + 2}]] + 10e-9}]
        if {![calibration::level $times [dict get $data ctl20] $flash $vddc ctl20]} {
            error "conversion $j: the dither is not enabled in the flash's period"
        }
        set dither [expr {[calibration::level $times [dict get $data ctl18] $flash $vddc ctl18]
            + 2 * [calibration::level $times [dict get $data ctl19] $flash $vddc ctl19]}]
        set shift [expr {(2 * ($dither >> 1) + ($dither & 1) - 1.5) * [dict get $options vref] / 8.0}]

        # decisions against their inputs, beyond the comparators' own offsets
        set inputs {}
        foreach stage {3 4 5 6} t [list $take3 $take4 $take5 $take6] {
            lappend inputs [differential $data xadc.r${stage}p xadc.r${stage}n $t]
        }
        set quarter [expr {[dict get $options vref] / 4.0}]
        set entries {}
        foreach input [lrange $inputs 0 2] {lo hi} [lrange $decisions 0 5] {
            lappend entries [list $input -$quarter $stage_margin $lo] [list $input $quarter $stage_margin $hi]
        }
        set x [lindex $inputs 3]
        foreach bit [lrange $decisions 6 8] level {-2 0 2} margin [list $stage_margin $flash_margin $stage_margin] {
            lappend entries [list $x [expr {$level * $quarter + $shift}] $margin $bit]
        }

        lappend rows [dict create index $j config $config dither $dither shift $shift \
            residue3 [lindex $inputs 0] flash_input $x against [calibration::against $entries] \
            decisions $decisions code [calibration::tail $decisions]]
    }
    return $rows
}

proc stage3::logged_minutes {log} {
    if {![file readable $log]} {
        error "log $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "no analysis time in $log"
    }
    expr {$seconds / 60.0}
}

# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

proc stage3::main {argv} {
    set options [stage3::setup $argv]
    set dir [dict get $options dir]
    set what [expr {[dict get $options whole] ? "whole converter" : "stage 3 to flash"}]
    puts "stage-3 calibration, $what, at [dict get $options corner], [stage3::simulator $options], in $dir"

    # With --read the last run's data and logs in the folder are used again.
    set read [dict get $options read]
    if {[dict get $options whole]} {
        set first [expr {$stage3::cal_start + 1}]
        dict set options stop [expr {[converter::time_of [expr {$first + 18}]] + 5e-9}]
        if {$read} {
            set minutes [stage3::logged_minutes [file join $dir stage3_whole.log]]
        } else {
            set minutes [dict get [converter::run $options [stage3::whole_deck $options]] cpu_minutes]
        }
        set delay ""
    } else {
        if {$read} {
            set minutes [stage3::logged_minutes [file join $dir clock.log]]
        } else {
            set minutes [dict get [converter::run $options [stage3::clock_deck $options]] cpu_minutes]
        }
        lassign [measure::read_columns [file join $dir lclk.data] {0 1}] times lclk
        set rises [calibration::crossings $times $lclk [expr {0.5 * [dict get $options vddc]}] rise]
        set t [stage3::edge_in $rises [converter::time_of 2] [expr {[converter::time_of 2] + 10e-9}] "lclk rising"]
        set delay [expr {$t - [converter::time_of 2]}]

        set first $stage3::startup
        set periods [expr {$first + 19}]
        dict set options stop [expr {[converter::time_of [expr {$periods - 1}]] + $delay + 3e-9}]
        if {$read} {
            set minutes [expr {$minutes + [stage3::logged_minutes [file join $dir stage3.log]]}]
        } else {
            set usage [converter::run $options [stage3::deck $options $delay $periods]]
            set minutes [expr {$minutes + [dict get $usage cpu_minutes]}]
        }
    }
    set data [stage3::read_data [file join $dir stage3.data] [stage3::nodes]]
    set rows [stage3::conversions $options $data $first]

    # figures
    if {$delay ne ""} {
        puts [format "control edges placed %.3f ns after the clock edge, lclk rising" [expr {1e9 * $delay}]]
    }
    puts ""
    puts " j  cfg  dither  q1 shift   stage-3 residue   flash input   s4 s5 s6  flash  code   against"
    puts "                   (mV)        (mV)           (mV)                         (LSB)   input"
    set codes {}
    set against 0
    foreach row $rows {
        lassign [dict get $row decisions] lo4 hi4 lo5 hi5 lo6 hi6 q0 q1 q2
        lappend codes [dict get $row code]
        puts [format "%2d   %s     %d     %+7.2f       %+8.2f       %+8.2f     %+d %+d %+d   %d%d%d  %6.2f   %d" \
            [dict get $row index] [dict get $row config] [dict get $row dither] \
            [expr {1000 * [dict get $row shift]}] [expr {1000 * [dict get $row residue3]}] \
            [expr {1000 * [dict get $row flash_input]}] \
            [expr {$lo4 + $hi4 - 1}] [expr {$lo5 + $hi5 - 1}] [expr {$lo6 + $hi6 - 1}] \
            $q2 $q1 $q0 [expr {[dict get $row code] / 4.0}] [dict get $row against]]
        incr against [dict get $row against]
    }
    set result [calibration::coefficients $codes 3]
    puts ""
    foreach name {sum_z sum_a sum_b sum_c} {
        converter::report ${name}_qlsb [dict get $result $name] %d
    }
    converter::report weight_hi3_qlsb [dict get $result weight_hi] %d
    converter::report weight_lo3_qlsb [dict get $result weight_lo] %d
    converter::report offset3_qlsb [dict get $result offset] %d
    converter::report decisions_against_input $against %d
    converter::report cpu_minutes $minutes %.2f
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    stage3::main $argv
}
