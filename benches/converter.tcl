# ------------------------------------------------------------------------------
# converter.tcl  whole-converter transient with the logic co-simulated
# ------------------------------------------------------------------------------

set converter_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $converter_root scripts measure.tcl]

namespace eval converter {
    variable root $::converter_root
    variable period 50e-9
    variable start  5e-9
    variable ideal  {8 24 40 56 72 88 104 120 136 152 168 184 200 216 232 248}
    variable latency 5
    variable hold   0.0
}

# ------------------------------------------------------------------------------
# corner and files
# ------------------------------------------------------------------------------
# Under signoff the header, netlist and run folder come from the environment. By
# hand, --corner tt builds the typical header and runs in build/convert/tt, or
# in the folder that --dir names.

proc converter::setup {argv} {
    variable root
    set options [dict create corner "" print 0 dir [file join $root build convert tt]]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --corner      { dict set options corner [lindex $argv [incr i]] }
            --dir         { dict set options dir [file normalize [lindex $argv [incr i]]] }
            --print-codes { dict set options print 1 }
            default       { error "unknown option [lindex $argv $i]" }
        }
    }

    if {[info exists ::env(SIGNOFF_HEADER)]} {
        foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDC SIGNOFF_VREF SIGNOFF_CORNER} {
            if {![info exists ::env($name)]} {
                error "$name is not set"
            }
        }
        dict set options dir     $::env(SIGNOFF_DIR)
        dict set options header  $::env(SIGNOFF_HEADER)
        dict set options netlist $::env(SIGNOFF_NETLIST)
        dict set options vdd     $::env(SIGNOFF_VDD)
        dict set options vddc    $::env(SIGNOFF_VDDC)
        dict set options vref    $::env(SIGNOFF_VREF)
        dict set options corner  $::env(SIGNOFF_CORNER)
        return $options
    }

    if {[dict get $options corner] ne "tt"} {
        error "by hand only --corner tt is known; other corners run under signoff"
    }
    set dir [dict get $options dir]
    file mkdir $dir
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel "* typical corner, written by converter.tcl"
    puts $channel ".lib $models/cornerMOSlv.lib mos_tt"
    puts $channel ".lib $models/cornerCAP.lib cap_typ"
    puts $channel ".option seed=1 method=gear reltol=1e-4"
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.2"
    puts $channel ".param vddc=1.2"
    puts $channel ".param vref=0.5"
    close $channel

    set init [file join $dir .spiceinit]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $init
    set channel [open $init a]
    puts $channel "set num_threads=1"
    close $channel
    set ::env(PDK) ihp-sg13g2
    set ::env(SPICE_USERINIT_DIR) $dir

    dict set options header  $header
    dict set options netlist ""
    dict set options vdd     1.2
    dict set options vddc    1.2
    dict set options vref    0.5
    return $options
}

# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------

# A bench that holds the clock low for its first hold seconds shifts every
# period by as much.
proc converter::time_of {periods} {
    variable period
    variable start
    variable hold
    expr {$start + $hold + $periods * $period}
}

# Differential input of an ideal code's centre. Code c covers
# (c - 128) to (c - 127) LSB, with 1 LSB = 2 vref / 256.
proc converter::centre {code vref} {
    expr {($code - 127.5) * 2.0 * $vref / 256.0}
}

# Input levels, one per period: level k is applied in the p2 before sample
# first + k, so it has settled when p1 samples it.
proc converter::input_pwl {levels first sign vcm} {
    variable period
    set points [list 0 [expr {$vcm + $sign * 0.5 * [lindex $levels 0]}]]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set level [lindex $levels $index]
        set previous [lindex $points end]
        if {$level == [lindex $levels [expr {$index - 1}]]} { continue }
        set t [expr {[time_of [expr {$first + $index}]] - 0.4 * $period}]
        lappend points $t $previous [expr {$t + 0.5e-9}] [expr {$vcm + $sign * 0.5 * $level}]
    }
    return $points
}

# Square ripple of 50 mVpp at 3.1 MHz with 2 ns edges, from a given time on.
proc converter::ripple_pwl {from to} {
    set half [expr {0.5 / 3.1e6}]
    set edge 2e-9
    set points [list 0 0 $from 0]
    set level 0.025
    set t $from
    while {$t < $to} {
        set previous [lindex $points end]
        lappend points [expr {$t + $edge}] $level
        set t [expr {$t + $half}]
        lappend points $t $level
        set level [expr {-$level}]
    }
    return $points
}

# With a scale, such as vddc, each level is written as a fraction of it.
proc converter::pwl_text {points {scale ""}} {
    set words {}
    foreach {t v} $points {
        if {$scale eq ""} {
            lappend words [format "%.6g %.6g" $t $v]
        } else {
            lappend words [format "%.6g {%g*%s}" $t $v $scale]
        }
    }
    return "pwl([join $words { }])"
}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

# Trapezoidal integration at reltol=5e-3, in place of the block benches' gear at
# reltol=1e-4. On the static bench at tt, reltol=2e-3 and 5e-3 gave the same
# codes (doc/failures/whole_converter_run_time.md gives the runs and times).
# xmu=0.4 damps the trapezoidal rule, whose ringing at a clock edge stopped a
# run at ff_cold (doc/failures/converter_trap_ringing.md). The step limit stays
# at the 0.5 ns print step, and trtol at the 1 that ngspice sets for the
# logic's bridges. A 5 ns limit saved a tenth of the run time and trtol 7 half
# of it, but both stopped runs with a collapsed time step
# (doc/failures/converter_step_floor.md).
proc converter::options {{reltol 5e-3}} {
    return "method=trap reltol=$reltol xmu=0.4"
}

# KLU in place of Sparse 1.3 took 8 % off 10 periods at tt, with the same time
# steps and iterations. chgtol=1e-13 saved more but moved the calibrated codes
# (doc/failures/ci_time_slow_host.md). The block runs keep the options above.
proc converter::transient_options {} {
    return "[options] klu"
}

# The transient starts from initial conditions, not from an operating point:
# the operating point of the whole converter, with its latches and flip-flops,
# failed to converge at ss_cold (doc/failures/converter_operating_point.md).
# Supplies, reference and vcm start at their values, so that no step couples
# through the decoupling capacitors; the bias lines start at their typical
# levels (PMOS lines from vdda), the common-mode controls and residues near
# their settled levels, the clock generator in its state with clk low, and
# every other node at zero.
proc converter::initial {options {stages {1 2 3 4 5 6}}} {
    set vdd  [dict get $options vdd]
    set vddc [dict get $options vddc]
    set vref [dict get $options vref]
    set refp [expr {0.55 + $vref / 2}]
    set refn [expr {0.55 - $vref / 2}]
    set lines {}
    lappend lines [format ".ic v(vdda)=%g v(vdda_rip)=%g v(vdda_src)=%g v(vddc)=%g v(vddc_src)=%g" $vdd $vdd $vdd $vddc $vddc]
    lappend lines [format ".ic v(refp)=%g v(refp_l)=%g v(refn)=%g v(refn_l)=%g v(vcm)=0.55" $refp $refp $refn $refn]
    lappend lines [format ".ic v(xadc.vbp)=%g v(xadc.vbpc)=%g v(xadc.vrst)=0.75" [expr {$vdd - 0.42}] [expr {$vdd - 0.60}]]
    lappend lines ".ic v(xadc.vbn)=0.34 v(xadc.vbnc)=0.16 v(xadc.vcmi)=0.38"
    foreach stage $stages {
        lappend lines ".ic v(xadc.xs$stage.xmdac.ctrl)=0.34 v(xadc.r${stage}p)=0.55 v(xadc.r${stage}n)=0.55"
    }

    # The clock generator starts in the state it holds with clk low, p2 and
    # lat1 high. From zero its long delay lines settled last, and with the
    # latch delay line added the whole converter stopped 2.4 ns into a run at
    # ss_hot (doc/failures/converter_clock_start.md).
    foreach {node p2_level} {
        fb_b 1 fb 0 start 1 phase_b 0 dl_b 1 late_b 0 ll_b 1 latch_b 0
        ph_n 1 ph_x 0 phe_n 1 lat_n 1 lat_x 0
    } {
        set p1_level [expr {1 - $p2_level}]
        lappend lines [format ".ic v(xadc.xclock.xph2.%s)=%g v(xadc.xclock.xph1.%s)=%g" \
            $node [expr {$p2_level * $vddc}] $node [expr {$p1_level * $vddc}]]
    }
    lappend lines [format ".ic v(xadc.xclock.clk_b)=%g v(xadc.xclock.ck)=0 v(xadc.xclock.ck_b)=%g" $vddc $vddc]
    lappend lines [format ".ic v(xadc.p2)=%g v(xadc.p2e)=%g v(xadc.lat1)=%g v(xadc.xclock.p2e_x)=0" $vddc $vddc $vddc]
    lappend lines [format ".ic v(xadc.p1)=0 v(xadc.p1e)=0 v(xadc.lat2)=0 v(xadc.xclock.p1e_x)=%g" $vddc]
    return $lines
}

proc converter::bus {name low high {suffix ""}} {
    set names {}
    for {set i $high} {$i >= $low} {incr i -1} {
        lappend names $name$i$suffix
    }
    return $names
}

# Supplies, reference, vcm, bias current and clock through their source
# impedances, as every whole-converter deck has them.
proc converter::sources {ripple} {
    return [list \
        "* supplies, references and clock through their source impedances" \
        "vsupa  vdda_src 0 dc {vdd}" \
        "vripple vdda_src vdda_rip $ripple" \
        "rsupa  vdda_rip vdda 0.2" \
        "vsupc  vddc_src 0 dc {vddc}" \
        "rsupc  vddc_src vddc 0.2" \
        "vcmsrc vcm_src 0 dc 0.55" \
        "rvcm   vcm_src vcm 10" \
        "vrefp  refp_src 0 dc {0.55 + vref / 2}" \
        "rrefp  refp_src refp_l 10" \
        "lrefp  refp_l refp 1n" \
        "vrefn  refn_src 0 dc {0.55 - vref / 2}" \
        "rrefn  refn_src refn_l 10" \
        "lrefn  refn_l refn 1n" \
        "ibias  vdda_src ibias dc 10u" \
        "rbias  vdda_src ibias 10meg" \
        "vclk   clk_src 0 [clock_source]" \
        "rclk   clk_src clk 50"]
}

# The clock: 0 to vddc, 0.5 ns edges, high for 24.5 ns of each 50 ns period,
# first rising at 4.75 ns. Each edge is written as four straight segments of
# 0.125 ns, so the waveform is that of a pulse source, but every corner is a
# break point where ngspice restarts with a short step. With the two corners
# of a pulse edge only, the step grew to 0.14 ns across the edge at ff_cold,
# the receiver's first inverter switched inside one step, Newton's method
# drove its output to NaN, and the run stopped with a collapsed time step
# (doc/failures/converter_clock_receiver_nan.md).
proc converter::clock_source {} {
    variable period
    variable hold
    set first [expr {4.75e-9 + $hold}]
    set edge  0.5e-9
    set high  24.5e-9
    set segments 4
    set points [list 0 0]
    foreach {begin from to} [list $first 0 1 [expr {$first + $edge + $high}] 1 0] {
        for {set k 0} {$k <= $segments} {incr k} {
            set level [expr {$from + ($to - $from) * double($k) / $segments}]
            lappend points [format %.6gn [expr {($begin + $k * $edge / $segments) * 1e9}]] \
                [format "{%g*vddc}" $level]
        }
    }
    lappend points [format %.6gn [expr {($first + $period) * 1e9}]] "{0*vddc}"
    return "pwl([join $points { }]) r=[format %.6gn [expr {$first * 1e9}]]"
}

proc converter::deck {options title body} {
    variable root
    set dir [dict get $options dir]

    # ngspice lowers the case of sim_args, so the image is linked under a plain name.
    set image [file join $root build logic bripipe_logic.vvp]
    if {![file readable $image]} {
        error "$image is missing; run make rtl"
    }
    file delete -force [file join $dir logic.vvp]
    file link -symbolic [file join $dir logic.vvp] $image

    set dec  [bus dec 0 14]
    set tester {force1 scan_clk scan_en scan_in scan_update}
    set ctl  [bus ctl 0 20]
    set code [bus code 0 7]
    set lines {}
    lappend lines "* $title"
    lappend lines ".include [dict get $options header]"
    if {[dict get $options netlist] ne ""} {
        lappend lines ".include [dict get $options netlist]"
    }
    lappend lines ".include [file join $root spice bripipe.spice]"
    lappend lines ".option [dict get $body options]"
    lappend lines ""
    lappend lines "* converter"
    lappend lines "xadc vdda vddc 0 vinp vinn refp refn vcm ibias clk"
    lappend lines "+ [lreverse $dec]"
    lappend lines "+ [lreverse $ctl]"
    lappend lines "+ lclk bripipe"
    lappend lines ""
    lappend lines {*}[sources [dict get $body ripple]]
    lappend lines "vinps  vinp_src 0 [dict get $body vinp]"
    lappend lines "rinp   vinp_src vinp 50"
    lappend lines "vinns  vinn_src 0 [dict get $body vinn]"
    lappend lines "rinn   vinn_src vinn 50"
    lappend lines "vrstn  rst_n 0 [dict get $body rst_n]"
    lappend lines "vcals  cal_start 0 [dict get $body cal_start]"
    foreach pin $tester {
        set source "dc 0"
        if {[dict exists $body $pin]} {
            set source [dict get $body $pin]
        }
        lappend lines [format "v%-6s %s 0 %s" $pin $pin $source]
    }
    lappend lines ""
    lappend lines "* logic through d_cosim and Icarus"
    lappend lines ".model logic_in  adc_bridge(in_low={vddc/2} in_high={vddc/2} rise_delay=10p fall_delay=10p)"
    lappend lines ".model logic_out dac_bridge(out_low=0 out_high={vddc} out_undef=0 t_rise=100p t_fall=100p)"
    lappend lines ".model logic_sim d_cosim(simulation=\"ivlng\" sim_args=\[\"./logic.vvp\"\] delay=100p)"
    # Code and busy stay digital and are written as a VCD, so they add no
    # analog breakpoints.
    set inputs [concat lclk rst_n cal_start $tester $dec]
    set digital_in [lmap name $inputs {string cat $name _d}]
    set digital_ctl [lmap name $ctl {string cat $name _d}]
    set digital_code [lmap name [concat $code cal_busy scan_out] {string cat $name _d}]
    lappend lines "alogic_in  \[$inputs\] \[$digital_in\] logic_in"
    lappend lines "alogic     \[$digital_in\] \[$digital_ctl $digital_code\] logic_sim"
    lappend lines "alogic_out \[$digital_ctl\] \[$ctl\] logic_out"
    lappend lines ""
    foreach line [dict get $body extra] {
        lappend lines $line
    }
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "save i(vsupa) i(vsupc) [dict get $body save]"
    lappend lines "tran 0.5n [format %.6g [dict get $body stop]] uic"
    set recorded $digital_code
    if {[dict exists $body record]} {
        lappend recorded {*}[dict get $body record]
    }
    lappend lines "eprvcd $recorded > codes.vcd"
    lappend lines "wrdata supplies.data i(vsupa) i(vsupc)"
    foreach line [dict get $body writes] {
        lappend lines $line
    }
    lappend lines "rusage time"
    lappend lines ".endc"
    lappend lines ".end"

    set path [file join $dir [dict get $body name].sp]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
# Any error line, an aborted or cut-short transient, or a missing data file
# fails the bench.

proc converter::run {options deck} {
    set dir [dict get $options dir]
    set log [file join $dir [file rootname [file tail $deck]].log]
    set began [clock milliseconds]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set minutes [expr {([clock milliseconds] - $began) / 60000.0}]

    set channel [open $log r]
    set text [read $channel]
    close $channel
    set bad [regexp -all -inline -line {^.*(?:[Ee]rror|ERROR|aborted|[Tt]imestep too small|Unable to open|mismatched XSPICE).*$} $text]
    if {$status || [llength $bad]} {
        error "ngspice failed ([string trim $message]): [lrange $bad 0 4]; see $log"
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "no analysis time in $log"
    }
    return [dict create minutes $minutes cpu_minutes [expr {$seconds / 60.0}]]
}

# CPU minutes per simulated microsecond of a run that stopped at stop seconds.
proc converter::cpu_per_us {usage stop} {
    expr {[dict get $usage cpu_minutes] / ($stop * 1e6)}
}

# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------

# ngspice's eprvcd output: one-bit signals, a timescale, then value changes.
# Returns a dict of signal name to a flat list of time (s) and value.
proc converter::read_vcd {path} {
    if {![file readable $path]} {
        error "VCD file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> count unit]} {
        error "$path: no timescale"
    }
    set scale [expr {$count * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    set names [dict create]
    foreach {- code name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        dict set names $code $name
    }
    if {![dict size $names]} {
        error "$path: no signals"
    }
    set body [lindex [regexp -inline {\$enddefinitions\s+\$end(.*)} $text] 1]

    set changes [dict create]
    set time 0.0
    foreach word [regexp -all -inline {\S+} $body] {
        if {[string index $word 0] eq "#"} {
            set ticks [string range $word 1 end]
            if {![string is wide -strict $ticks]} {
                error "$path: bad time '$word'"
            }
            set time [expr {$ticks * $scale}]
        } elseif {[regexp {^([01xXzZ])(.+)$} $word -> value code] && [dict exists $names $code]} {
            dict lappend changes [dict get $names $code] $time [string tolower $value]
        } elseif {$word ni {$dumpvars $end}} {
            error "$path: cannot read '$word'"
        }
    }
    return $changes
}

proc converter::level_at {changes name t} {
    if {![dict exists $changes $name]} {
        error "no value recorded for $name"
    }
    set value x
    foreach {time level} [dict get $changes $name] {
        if {$time > $t} { break }
        set value $level
    }
    return $value
}

# Codes of samples, read half a period after the output register takes them.
# An unknown bit fails the bench.
proc converter::codes {options samples} {
    variable latency
    variable period
    set changes [read_vcd [file join [dict get $options dir] codes.vcd]]
    set codes {}
    foreach sample $samples {
        set t [expr {[time_of [expr {$sample + $latency}]] + 0.5 * $period}]
        if {$t > [dict get $options stop]} {
            error "sample $sample is read at $t s, after the end of the run"
        }
        set code 0
        for {set bit 0} {$bit < 8} {incr bit} {
            set level [level_at $changes code${bit}_d $t]
            if {$level ni {0 1}} {
                error "code bit $bit of sample $sample is '$level' at $t s"
            }
            incr code [expr {$level << $bit}]
        }
        lappend codes $code
    }
    return $codes
}

proc converter::busy_at {options periods} {
    set changes [read_vcd [file join [dict get $options dir] codes.vcd]]
    set level [level_at $changes cal_busy_d [time_of $periods]]
    if {$level ni {0 1}} {
        error "cal_busy is '$level' after $periods periods"
    }
    return $level
}

proc converter::power {options from to} {
    set dir [dict get $options dir]
    lassign [measure::read_columns [file join $dir supplies.data] {0 1 2}] times analog clock
    set from [time_of $from]
    set to [time_of $to]
    expr {[measure::supply_power_mw $times $analog [dict get $options vdd] $from $to]
        + [measure::supply_power_mw $times $clock [dict get $options vddc] $from $to]}
}

proc converter::report {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# ------------------------------------------------------------------------------
# scan chain
# ------------------------------------------------------------------------------
# Coefficients are a dict of stage (1 to 3) to {weight_lo weight_hi offset} in
# quarter LSB, control the two bits {force_hi force_lo}. Returns the 95 bits of
# the chain from chain[0] up, which is also the order in which they are shifted
# in.

proc converter::chain_bits {coefficients {control 0}} {
    set bits {}
    foreach {value width} [list $control 2] {
        for {set i 0} {$i < $width} {incr i} { lappend bits [expr {($value >> $i) & 1}] }
    }
    foreach stage {1 2 3} {
        if {![dict exists $coefficients $stage]} {
            error "chain: no coefficients for stage $stage"
        }
        lassign [dict get $coefficients $stage] low high offset
        foreach {value width signed} [list $low 10 0 $high 10 0 $offset 11 1] {
            if {![string is integer -strict $value]} {
                error "chain: stage $stage coefficient '$value' is not an integer"
            }
            set least [expr {$signed ? -(1 << ($width - 1)) : 0}]
            set most [expr {$signed ? (1 << ($width - 1)) - 1 : (1 << $width) - 1}]
            if {$value < $least || $value > $most} {
                error "chain: stage $stage coefficient $value does not fit $width bits"
            }
            for {set i 0} {$i < $width} {incr i} { lappend bits [expr {($value >> $i) & 1}] }
        }
    }
    return $bits
}

# Tester waveforms that shift bits in from the time from on, one bit every
# scan_period, with scan_en high around them and scan_in changing at the
# falling edges, then scan_update high from update_rise to update_fall. Edges
# take a tenth of a scan period. Returns a dict of pin to source text.

proc converter::scan_sources {bits from scan_period update_rise update_fall} {
    set edge [expr {0.1 * $scan_period}]
    set clock [list 0 0]
    set data [list 0 0]
    set level 0
    set t $from
    foreach bit $bits {
        if {$bit != $level} {
            lappend data $t $level [expr {$t + $edge}] $bit
            set level $bit
        }
        set rise [expr {$t + 0.5 * $scan_period}]
        lappend clock $rise 0 [expr {$rise + $edge}] 1 [expr {$t + $scan_period}] 1 \
            [expr {$t + $scan_period + $edge}] 0
        set t [expr {$t + $scan_period}]
    }
    set done [expr {$t + $scan_period}]
    if {$update_rise < $done || $update_fall <= $update_rise} {
        error "scan: update must rise after the shift, at [format %.6g $done] s, and then fall"
    }
    set enable [list 0 0 [expr {$from - $edge}] 0 $from 1 $t 1 [expr {$t + $edge}] 0]
    set update [list 0 0 $update_rise 0 [expr {$update_rise + $edge}] 1 $update_fall 1 \
        [expr {$update_fall + $edge}] 0]
    dict create \
        scan_clk    [pwl_text $clock vddc] \
        scan_in     [pwl_text $data vddc] \
        scan_en     [pwl_text $enable vddc] \
        scan_update [pwl_text $update vddc]
}

# ------------------------------------------------------------------------------
# decisions and corrected codes
# ------------------------------------------------------------------------------

# Times at which a signal of a VCD goes to level.
proc converter::edges {changes name level} {
    if {![dict exists $changes $name]} {
        error "no value recorded for $name"
    }
    set times {}
    set previous ""
    foreach {time value} [dict get $changes $name] {
        if {$value eq $level && $previous ne "" && $previous ne $level} {
            lappend times $time
        }
        set previous $value
    }
    return $times
}

# The 15 decisions of each sample, dec0 first, each read just before the lclk
# edge at which the logic takes it: stage 1 at the rising edge that starts
# period n + 1, stage 2 at the falling edge of period n + 1, stage 3 at the
# rising edge of period n + 2, and so on to the flash at that of period n + 4.
# Needs lclk_d and dec0_d to dec14_d in the VCD.

proc converter::decisions {options samples} {
    variable period
    set changes [read_vcd [file join [dict get $options dir] codes.vcd]]
    set rising [edges $changes lclk_d 1]
    set falling [edges $changes lclk_d 0]

    set result {}
    foreach sample $samples {
        set bits {}
        for {set j 0} {$j < 15} {incr j} {
            set stage [expr {min($j / 2 + 1, 7)}]
            set periods [expr {$sample + ($stage + 1) / 2}]
            if {$stage % 2} {
                set after [expr {[time_of $periods] - 0.25 * $period}]
                set times $rising
            } else {
                set after [expr {[time_of $periods] + 0.25 * $period}]
                set times $falling
            }
            set edge ""
            foreach time $times {
                if {$time >= $after} {
                    set edge $time
                    break
                }
            }
            if {$edge eq "" || $edge > $after + 0.5 * $period} {
                error "no lclk edge for stage $stage of sample $sample after $after s"
            }
            set level [level_at $changes dec${j}_d [expr {$edge - 1e-12}]]
            if {$level ni {0 1}} {
                error "decision $j of sample $sample is '$level' at $edge s"
            }
            lappend bits $level
        }
        lappend result $bits
    }
    return $result
}

# The code that the logic forms from one sample's decisions (dec0 first) and a
# coefficient dict as for chain_bits: the weighted sum in quarter LSB, less
# stage 1's offset, rounded and clipped. The reset coefficients give the
# plain redundancy sum.

namespace eval converter {
    variable reset_coefficients {1 {256 256 0} 2 {128 128 0} 3 {64 64 0}}
}

proc converter::corrected_code {bits {coefficients ""}} {
    variable reset_coefficients
    if {$coefficients eq ""} {
        set coefficients $reset_coefficients
    }
    if {[llength $bits] != 15} {
        error "corrected code: [llength $bits] decisions, not 15"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "corrected code: decision '$bit' is not 0 or 1"
        }
    }
    set total 0
    foreach stage {1 2 3} {
        lassign [dict get $coefficients $stage] low high
        set j [expr {2 * ($stage - 1)}]
        incr total [expr {[lindex $bits $j] * $low + [lindex $bits [expr {$j + 1}]] * $high}]
    }
    foreach stage {4 5 6} weight {32 16 8} {
        set j [expr {2 * ($stage - 1)}]
        incr total [expr {([lindex $bits $j] + [lindex $bits [expr {$j + 1}]]) * $weight}]
    }
    incr total [expr {4 * ([lindex $bits 12] + [lindex $bits 13] + [lindex $bits 14])}]
    incr total [expr {-[lindex [dict get $coefficients 1] 2]}]
    set code [expr {($total + 2) >> 2}]
    expr {min(255, max(0, $code))}
}

# ------------------------------------------------------------------------------
# real-number model
# ------------------------------------------------------------------------------
# Runs the model and the logic (model/bripipe_model_run.sv) in the run folder
# with the plusargs given, and returns the codes of its record. The noise seed
# is the mismatch sample's under signoff and 1 by hand.

proc converter::model_codes {options name parameters args} {
    variable root
    set image [file join $root build model bripipe_model_run.vvp]
    if {![file readable $image]} {
        error "$image is missing; run make model-image"
    }
    set dir [dict get $options dir]
    set codes [file join $dir $name.codes]
    set log [file join $dir $name.log]
    file delete -force $codes
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    set status [catch {
        exec vvp -n $image +parameters=$parameters +codes=$codes +seed=$seed {*}$args > $log 2>@1
    } message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || ![regexp {codes written} $text] || [regexp -line {^.*(FATAL|ERROR|Error).*$} $text]} {
        error "model run $name failed ([string trim $message]); see $log"
    }
    return [measure::read_codes $codes]
}

# Coefficients as the model's run writes them after calibration, a dict as for
# chain_bits.
proc converter::model_coefficients {options name} {
    set channel [open [file join [dict get $options dir] $name.log] r]
    set text [read $channel]
    close $channel
    set coefficients [dict create]
    foreach stage {1 2 3} {
        if {![regexp -line "^stage${stage}_coefficients = (\\d+) (\\d+) (-?\\d+)\$" $text -> low high offset]} {
            error "model run $name: no coefficients of stage $stage"
        }
        dict set coefficients $stage [list $low $high $offset]
    }
    return $coefficients
}
