# ------------------------------------------------------------------------------
# blocks.tcl  block runs that give the model its parameters
# ------------------------------------------------------------------------------

if {![info exists converter_root]} {
    source [file join [file dirname [info script]] converter.tcl]
}

namespace eval blocks {
    variable root $::converter_root
    variable period 50e-9
    variable first  4.75e-9

    # Input (units of vref) and decision of each held setting, after two
    # warm-up periods at zero. Stage 4 decides for itself, so every input lies
    # at least 0.15 from a threshold. The common-mode feedback starts from
    # uncharged capacitors, and after one warm-up period stage 1's first
    # residue at tt was still 0.04 low.
    variable warmup 2
    variable settings {
        -0.85 -1
         0.85  1
        -0.10  0
         0.45  1
        -0.45 -1
         0.10  0
    }

    # largest residue off the fitted line (units of vref)
    variable misfit_limit 0.005

    # share of Cf, Cs_a and Cs_b in the sampled charge of every MDAC
    variable shares {f 0.5 a 0.25 b 0.25}

    # noise integration band (Hz)
    variable noise_start 1e4
    variable noise_stop  1e11

    # threshold searches: bracket (differential volts) and halvings
    variable comparator_span  0.256
    variable comparator_steps 7
    variable flash_span       0.128
    variable flash_steps      5

    # at most this many ngspice runs at once
    variable jobs 2
}

# ------------------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------------------

proc blocks::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

proc blocks::folder {options name} {
    file join [dict get $options dir] blocks $name
}

# Header, the signoff netlist if any, then the project's cells, as the
# converter decks have them, so that an extracted cell takes precedence.
proc blocks::preamble {options title} {
    variable root
    set lines [list "* $title" ".include [dict get $options header]"]
    if {[dict get $options netlist] ne ""} {
        lappend lines ".include [dict get $options netlist]"
    }
    lappend lines ".include [file join $root spice bripipe.spice]"
    return $lines
}

proc blocks::number {value} {
    format %.6g $value
}

proc blocks::pwl {points} {
    set words {}
    foreach {t v} $points {
        lappend words [format "%.6g %.6g" $t $v]
    }
    return "pwl([join $words { }])"
}

# A level that steps at given times, with 0.1 ns edges.
proc blocks::steps {initial changes} {
    set points [list 0 $initial]
    set level $initial
    foreach {t value} $changes {
        if {$value == $level} { continue }
        lappend points $t $level [expr {$t + 0.1e-9}] $value
        set level $value
    }
    return [pwl $points]
}

# Supplies are ideal. Behind the converter's 0.2 ohm leads and without its
# load, a stage-1 run stopped at 132 ns with a time step too small on vdda.
# References and vcm come through their source impedances onto the
# converter's decoupling.
proc blocks::sources {} {
    return [list \
        "* supplies, references, vcm and bias current" \
        "vsupa  vdda 0 dc {vdd}" \
        "vsupc  vddc 0 dc {vddc}" \
        "vcmsrc vcm_src 0 dc 0.55" \
        "rvcm   vcm_src vcm 10" \
        "vrefp  refp_src 0 dc {0.55 + vref / 2}" \
        "rrefp  refp_src refp_l 10" \
        "lrefp  refp_l refp 1n" \
        "vrefn  refn_src 0 dc {0.55 - vref / 2}" \
        "rrefn  refn_src refn_l 10" \
        "lrefn  refn_l refn 1n" \
        "xcref  refp refn cap_cmim w=81.6u l=81.6u" \
        "xcvcm  vcm 0 cap_cmim w=57.7u l=57.7u" \
        "ibias  vdda ibias dc 10u" \
        "rbias  vdda ibias 10meg" \
        "xbias  vdda 0 ibias vbp vbpc vbnc vbn vcmi vrst bias"]
}

# Phase lines of one clock generator with the load of the rest of the
# converter, as in mdac1_settle.
proc blocks::phase_loads {{suffix ""}} {
    set lines {}
    foreach {node size} {p1 10u p1e 10u p2 10u p2e 10u lat1 6u lat2 6u} {
        lappend lines "xc$node$suffix $node$suffix 0 cap_cmim w=$size l=$size"
    }
    foreach {node c} {p1 40f p1e 40f p2 40f p2e 40f lat1 25f lat2 25f lclk 20f} {
        lappend lines "xw$node$suffix $node$suffix 0 cparasitic c=$c"
    }
    return $lines
}

proc blocks::bias_loads {} {
    set lines {}
    foreach node {vbp vbpc vbnc vbn vcmi vrst} {
        lappend lines "xw$node $node 0 cparasitic c=30f"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# bias
# ------------------------------------------------------------------------------
# The transient decks start from initial conditions. A .ic on a node held by
# cap_cmim does not hold, because the kit's capacitor sits behind 55 mohm on
# an internal node that starts at zero, and vrst then took over 300 ns to
# reach its level. The bias cell's operating point at the corner is found
# first, and every decoupling capacitor's internal node starts with its line.

proc blocks::bias_nodes {} {
    return {vbp vbpc vbnc vbn vcmi vrst xbias.tailr xbias.vbnl xbias.vcas xbias.vrst1}
}

proc blocks::bias_deck {options} {
    set lines [preamble $options "blocks: bias operating point"]
    lappend lines "vsupa  vdda 0 dc {vdd}" "ibias  vdda ibias dc 10u" "rbias  vdda ibias 10meg"
    lappend lines "xbias  vdda 0 ibias vbp vbpc vbnc vbn vcmi vrst bias" ""
    lappend lines ".control" "set num_threads=1" "op"
    set index 0
    foreach node [bias_nodes] {
        lappend lines "let level$index = v($node)" "echo \"level $node \$&level$index\""
        incr index
    }
    lappend lines "rusage time" ".endc" ".end"
    write [file join [folder $options bias] bias.sp] $lines
}

proc blocks::read_bias {text} {
    set levels [dict create]
    foreach {- node value} [regexp -all -inline -line {^level (\S+) (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "bias: level of $node is '$value'"
        }
        dict set levels $node $value
    }
    foreach node [bias_nodes] {
        if {![dict exists $levels $node]} {
            error "bias: no level for $node"
        }
    }
    return $levels
}

# Initial conditions: supplies, references, vcm and bias at their levels,
# each decoupling capacitor's internal node with them. Without the supplies
# the capacitors from vbp and vbpc to vdda start across the wrong voltage.
proc blocks::bias_initial {options levels} {
    set vref [dict get $options vref]
    set refp [expr {0.55 + $vref / 2}]
    set refn [expr {0.55 - $vref / 2}]
    set pairs [list vdda [dict get $options vdd] vddc [dict get $options vddc] \
        refp $refp refp_l $refp xcref.1 $refp refn $refn refn_l $refn vcm 0.55 xcvcm.1 0.55]
    foreach {node value} $levels {
        lappend pairs $node $value
    }
    foreach {cap node} {xdbp vbp xdpc vbpc xdbn vbn xdnc vbnc xdcm vcmi xdrs vrst} {
        lappend pairs xbias.$cap.1 [dict get $levels $node]
    }
    set lines {}
    foreach {node value} $pairs {
        lappend lines [format ".ic v(%s)=%.6g" $node $value]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# stage transfer
# ------------------------------------------------------------------------------
# Stage k samples on p1 (odd k) or p2 (even k). Setting n is sampled in
# period n, and its residue is read 0.25 ns before the clock edge that ends
# the amplify phase. The input moves 5 ns into the amplify phase before, the
# forced decision 5 ns into the sampling phase.

proc blocks::sample_start {stage n} {
    variable period
    variable first
    expr {$first + $n * $period + ($stage % 2 ? 0.0 : 0.5 * $period)}
}

proc blocks::read_time {stage n} {
    variable period
    expr {[sample_start $stage $n] + $period - 0.25e-9}
}

proc blocks::transfer_plan {} {
    variable settings
    variable warmup
    set plan {}
    for {set n 0} {$n < $warmup} {incr n} {
        lappend plan 0.0 0
    }
    lappend plan {*}$settings
    return $plan
}

proc blocks::stage_cell {stage} {
    expr {$stage < 4 ? "stage$stage" : "stage4"}
}

proc blocks::stage_instance {name stage in out force} {
    set phases [expr {$stage % 2 ? "p1 p1e p2 lat1" : "p2 p2e p1 lat2"}]
    set line "$name vdda vddc 0 ${in}p ${in}n ${out}p ${out}n refp refn vcm vcmi vrst vbp vbpc vbnc vbn"
    set ports "+   $phases"
    if {$stage < 4} {
        append ports " 0 0 0 $force"
    }
    return [list $line "$ports ${name}_lo ${name}_hi [stage_cell $stage]"]
}

# The clock generator starts in its state with clk low, as converter::initial
# gives it.
proc blocks::clock_initial {options} {
    set lines {}
    foreach line [converter::initial $options {}] {
        if {![string match "*xclock*" $line]} { continue }
        lappend lines [string map {xadc.xclock. xclock. xadc. ""} $line]
    }
    return $lines
}

# The converter's segmented clock, first rising at 4.75 ns whatever hold a
# calling bench has set for its own deck.
proc blocks::clock_source {} {
    if {![info exists converter::hold]} {
        return [converter::clock_source]
    }
    set saved $converter::hold
    set converter::hold 0.0
    set text [converter::clock_source]
    set converter::hold $saved
    return $text
}

# The converter's solver settings, but gear for stage 4, whose own comparators
# decide. Under the trapezoidal rule at tt, stage 4's low comparator stayed
# balanced (lp and ln at 0.53 and 0.55 V) for 2.5 ns with 45 mV across its
# latch after a 0.5 ns step over the latch edge, and then resolved the wrong
# way when the input moved. Gear at the same reltol resolved it in 0.2 ns.
# At reltol=5e-3 the run of the planted stage-4 capacitor fault stopped at
# ff_cold with a time step too small at 82 ns; 2e-3 runs through, for 13 s
# more. Stages 1 to 3 take forced decisions, so their comparators do not
# matter.
proc blocks::transfer_options {stage} {
    if {$stage < 4} {
        return [converter::options]
    }
    return "method=gear reltol=2e-3"
}

proc blocks::transfer_deck {options stage levels} {
    variable period
    set vref [dict get $options vref]
    set vddc [dict get $options vddc]
    set plan [transfer_plan]
    set count [expr {[llength $plan] / 2}]
    set stop [expr {[read_time $stage [expr {$count - 1}]] + 0.25e-9}]

    set lines [preamble $options "blocks: stage $stage transfer"]
    lappend lines ".option [transfer_options $stage]" ""
    lappend lines {*}[sources] {*}[bias_loads] ""
    lappend lines "* clock generator"
    lappend lines "vclk   clk_src 0 [clock_source]" "rclk   clk_src clk 50"
    lappend lines "xclock vddc 0 clk p1 p1e p2 p2e lat1 lat2 lclk clockgen"
    lappend lines {*}[phase_loads] ""

    # input and decision of each period
    set plus {}
    set minus {}
    set lo {}
    set hi {}
    for {set n 0} {$n < $count} {incr n} {
        set x [lindex $plan [expr {2 * $n}]]
        set decision [lindex $plan [expr {2 * $n + 1}]]
        set begin [sample_start $stage $n]
        set t [expr {$n ? $begin - 0.5 * $period + 5e-9 : 0}]
        lappend plus $t [expr {0.55 + 0.5 * $x * $vref}]
        lappend minus $t [expr {0.55 - 0.5 * $x * $vref}]
        set t [expr {$n ? $begin + 5e-9 : 0}]
        lappend lo $t [expr {$decision >= 0}]
        lappend hi $t [expr {$decision > 0}]
    }
    lappend lines "* input through 50 ohm"
    lappend lines "vinps  vinp_src 0 [steps [lindex $plus 1] [lrange $plus 2 end]]"
    lappend lines "rinp   vinp_src vinp 50"
    lappend lines "vinns  vinn_src 0 [steps [lindex $minus 1] [lrange $minus 2 end]]"
    lappend lines "rinn   vinn_src vinn 50" ""

    set force ""
    if {$stage < 4} {
        set force "vddc 0 fhi fhib flo flob"
        lappend lines "* forced decision"
        foreach {node list invert} [list flo $lo 0 flob $lo 1 fhi $hi 0 fhib $hi 1] {
            set points {}
            foreach {t v} $list {
                lappend points $t [expr {($invert ? 1 - $v : $v) * $vddc}]
            }
            lappend lines "v$node $node 0 [steps [lindex $points 1] [lrange $points 2 end]]"
        }
        lappend lines ""
    }

    lappend lines "* stage under test, the next stage as its load"
    lappend lines {*}[stage_instance xdut $stage vin r $force]
    lappend lines {*}[stage_instance xnext [expr {$stage + 1}] r s "0 vddc 0 vddc 0 vddc"]
    lappend lines "* the stage after samples on about 150 fF a side"
    lappend lines "xcsp sp 0 cap_cmim w=10u l=10u" "xcsn sn 0 cap_cmim w=10u l=10u"
    foreach {node c} {vinp 10f vinn 10f rp 8f rn 8f sp 8f sn 8f} {
        lappend lines "xw$node $node 0 cparasitic c=$c"
    }
    lappend lines ""

    lappend lines {*}[bias_initial $options $levels] {*}[clock_initial $options]
    lappend lines ".ic v(rp)=0.55 v(rn)=0.55 v(sp)=0.55 v(sn)=0.55" ""

    set vectors "v(rp) v(rn) v(xdut_lo) v(xdut_hi)"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" \
        "save $vectors" \
        "tran 0.5n [number $stop] uic" \
        "wrdata transfer.data $vectors" \
        "rusage time" ".endc" ".end"
    write [file join [folder $options stage$stage] transfer.sp] $lines
}

# Settings of a stage as a flat list of x, lo, hi and residue, from the data
# file. Stage 4 decides for itself, so its rows take the decisions that its
# comparators made, and the fit fails if they leave a step undetermined.
proc blocks::read_transfer {path stage vref vddc} {
    variable warmup
    lassign [measure::read_columns $path {0 1 2 3 4}] times plus minus lo_levels hi_levels
    set plan [transfer_plan]
    set last [lindex $times end]
    set rows {}
    for {set n $warmup} {$n < [llength $plan] / 2} {incr n} {
        set t [read_time $stage $n]
        if {$t > $last} {
            error "$path ends at $last s, before the residue of setting $n at $t s"
        }
        set x [lindex $plan [expr {2 * $n}]]
        set decision [lindex $plan [expr {2 * $n + 1}]]
        set lo [expr {$decision >= 0}]
        set hi [expr {$decision > 0}]
        set residue [expr {([measure::value_at $times $plus $t] - [measure::value_at $times $minus $t]) / $vref}]
        if {$stage >= 4} {
            set lo [expr {[measure::value_at $times $lo_levels $t] > 0.5 * $vddc}]
            set hi [expr {[measure::value_at $times $hi_levels $t] > 0.5 * $vddc}]
        }
        lappend rows $x $lo $hi $residue
    }
    return $rows
}

# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------
# r = gain x + offset + step_lo (1 - lo) - step_hi hi, by least squares over
# rows of x, lo, hi and r. Each decision needs two distinct inputs.

proc blocks::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "fit: the settings do not determine every parameter"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} { continue }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $vector $row] / [lindex $matrix $row $row]}]
    }
    return $result
}

proc blocks::fit_stage {rows} {
    if {[llength $rows] % 4 || [llength $rows] < 16} {
        error "fit: needs rows of x, lo, hi and residue, at least four, got [llength $rows] values"
    }
    measure::numbers "fit" $rows
    set normal [lrepeat 4 [lrepeat 4 0.0]]
    set right [lrepeat 4 0.0]
    foreach {x lo hi residue} $rows {
        if {$lo ni {0 1} || $hi ni {0 1} || ($hi && !$lo)} {
            error "fit: decisions lo=$lo hi=$hi cannot occur"
        }
        set terms [list $x 1.0 [expr {1.0 - $lo}] [expr {-1.0 * $hi}]]
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $terms $i] * $residue}]
        }
    }
    lassign [solve $normal $right] gain offset step_lo step_hi

    set worst 0.0
    foreach {x lo hi residue} $rows {
        set model [expr {$gain * $x + $offset + $step_lo * (1 - $lo) - $step_hi * $hi}]
        set worst [expr {max($worst, abs($model - $residue))}]
    }
    dict create gain $gain offset $offset step_lo $step_lo step_hi $step_hi misfit $worst
}

# ------------------------------------------------------------------------------
# threshold searches
# ------------------------------------------------------------------------------
# Every search has its own input and bisects in the same short transients:
# the operating point is the sampling state with clk high, clk falls 1 ns in,
# and the decision is read at 5.8 ns, about two nanoseconds after the latch
# has resolved at tt. A search is
# {name centre span steps above other q}: the decision is "above" when
# v(above) is high, v(other) must then be low, and v(q) must agree.

# reltol=1e-3 in place of the header's 1e-4 halved a flash search step at tt.
proc blocks::search_options {} {
    return "method=gear reltol=1e-3"
}

proc blocks::clock_group {suffix} {
    set lines [list "xclock$suffix vddc 0 clk p1$suffix p1e$suffix p2$suffix p2e$suffix lat1$suffix lat2$suffix lclk$suffix clockgen"]
    lappend lines {*}[phase_loads $suffix]
    set x xclock$suffix
    # the state that the generator holds with clk high
    foreach {node level} {
        clk_b 0 ck 1 ck_b 0
        xph1.fb_b 1 xph1.fb 0 xph1.start 1 xph1.phase_b 0 xph1.dl_b 1 xph1.late_b 0
        xph1.ll_b 1 xph1.latch_b 0 xph1.ph_n 1 xph1.ph_x 0 xph1.phe_n 1 xph1.lat_n 1 xph1.lat_x 0
        xph2.fb_b 0 xph2.fb 1 xph2.start 0 xph2.phase_b 1 xph2.dl_b 0 xph2.late_b 1
        xph2.ll_b 0 xph2.latch_b 1 xph2.ph_n 0 xph2.ph_x 1 xph2.phe_n 0 xph2.lat_n 0 xph2.lat_x 1
        p1e_x 0 p2e_x 1
    } {
        lappend lines ".nodeset v($x.$node)=[expr {$level ? {{vddc}} : 0}]"
    }
    foreach {node level} {p1 1 p1e 1 lat2 1 p2 0 p2e 0 lat1 0} {
        lappend lines ".nodeset v($node$suffix)=[expr {$level ? {{vddc}} : 0}]"
    }
    return $lines
}

proc blocks::search_control {searches vdd} {
    set lines [list ".control" "set num_threads=1" "set norefvalue"]
    set saves {}
    foreach search $searches {
        lassign $search name centre span steps above other q
        lappend saves "v($above)" "v($other)" "v($q)"
    }
    lappend lines "save [join [lsort -unique $saves]]"
    lappend lines "let half = [number [expr {$vdd / 2.0}]]" "let failed = 0" "let wrong = 0"
    set most 0
    set index 0
    foreach search $searches {
        lassign $search name centre span steps
        lappend lines "let lo$index = [number [expr {$centre - $span / 2.0}]]"
        lappend lines "let hi$index = [number [expr {$centre + $span / 2.0}]]"
        lappend lines "let steps$index = $steps"
        set most [expr {max($most, $steps)}]
        incr index
    }
    lappend lines "let step = 0" "while step lt $most"
    set index 0
    foreach search $searches {
        lappend lines "  let mid = (lo$index + hi$index) / 2" \
            "  let level_p = 0.55 + mid / 2" "  let level_n = 0.55 - mid / 2" \
            "  alter vsp$index dc = \$&level_p" "  alter vsn$index dc = \$&level_n"
        incr index
    }
    lappend lines "  tran 20p 6n 0 0.5n"
    set index 0
    foreach search $searches {
        lassign $search name centre span steps above other q
        lappend lines "  let ma$index = -100" "  let mb$index = -100" "  let mq$index = -100" \
            "  meas tran ma$index find v($above) at=5.8n" \
            "  meas tran mb$index find v($other) at=5.8n" \
            "  meas tran mq$index find v($q) at=5.9n" \
            "  let mf$index = (ma$index lt -50) + (mb$index lt -50) + (mq$index lt -50)" \
            "  let mu$index = ma$index gt half" \
            "  let mw$index = ((ma$index gt half) eq (mb$index gt half)) + ((mq$index gt half) ne mu$index)" \
            "  set mf$index = \"\$&mf$index\"" "  set mu$index = \"\$&mu$index\"" "  set mw$index = \"\$&mw$index\""
        incr index
    }
    lappend lines "  setplot const"
    set index 0
    foreach search $searches {
        lappend lines "  if step lt steps$index" \
            "    let failed = failed + \$mf$index" "    let wrong = wrong + \$mw$index" \
            "    let mid = (lo$index + hi$index) / 2" \
            "    if \$mu$index gt 0" "      let hi$index = mid" "    else" "      let lo$index = mid" "    end" \
            "  end"
        incr index
    }
    lappend lines "  let step = step + 1" "  destroy all" "end"
    set index 0
    foreach search $searches {
        lappend lines "let found = (lo$index + hi$index) / 2" \
            "echo \"threshold [lindex $search 0] \$&found\""
        incr index
    }
    lappend lines "echo \"searches failed \$&failed wrong \$&wrong\"" "rusage time" ".endc" ".end"
    return $lines
}

# Thresholds (differential volts) by name. A failed measure, a latch that did
# not decide, or a threshold on the edge of its bracket fails the run.
proc blocks::read_searches {text searches} {
    if {![regexp -line {^searches failed (\S+) wrong (\S+)$} $text -> failed wrong]} {
        error "threshold search: no summary line"
    }
    if {![string is double -strict $failed] || ![string is double -strict $wrong]} {
        error "threshold search: summary 'failed $failed wrong $wrong' cannot be read"
    }
    if {$failed != 0 || $wrong != 0} {
        error "threshold search: $failed measures failed, $wrong decisions undecided or inconsistent"
    }
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^threshold (\S+) (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "threshold search: $name is '$value'"
        }
        dict set found $name $value
    }
    foreach search $searches {
        lassign $search name centre span steps
        if {![dict exists $found $name]} {
            error "threshold search: no threshold for $name"
        }
        set resolution [expr {$span / (2.0 ** $steps)}]
        if {abs([dict get $found $name] - $centre) > $span / 2.0 - $resolution} {
            error "threshold search: $name at [dict get $found $name] V lies on the edge of its bracket"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# comparators of stages 1 to 4
# ------------------------------------------------------------------------------
# One pair per stage, on the odd-stage phases, each comparator with its own
# input through 50 ohm and the stage's decision loads.

proc blocks::comparator_searches {options} {
    variable comparator_span
    variable comparator_steps
    set vref [dict get $options vref]
    set searches {}
    set index 0
    foreach stage {1 2 3 4} {
        foreach side {lo hi} {
            set centre [expr {($side eq "lo" ? -0.25 : 0.25) * $vref}]
            lappend searches [list stage${stage}_$side $centre $comparator_span $comparator_steps \
                dp$index dn$index q$index]
            incr index
        }
    }
    return $searches
}

proc blocks::comparator_deck {options} {
    set searches [comparator_searches $options]
    set lines [preamble $options "blocks: comparator thresholds of stages 1 to 4"]
    lappend lines ".option [search_options]" {*}[sources] {*}[bias_loads] ""
    lappend lines "vclk   clk_src 0 pulse({vddc} 0 1n 0.5n 0.5n 20n 50n)" "rclk   clk_src clk 50"
    lappend lines {*}[clock_group ""] ""
    set index 0
    foreach search $searches {
        set refs [expr {[string match *_lo [lindex $search 0]] ? "refn refp" : "refp refn"}]
        lappend lines "vsp$index ip${index}_src 0 dc 0.55" "vsn$index in${index}_src 0 dc 0.55" \
            "rsp$index ip${index}_src ip$index 50" "rsn$index in${index}_src in$index 50" \
            "xcmp$index vdda 0 ip$index in$index $refs vcm vrst p1 p1e p2 lat1 dp$index dn$index q$index qb$index comparator" \
            "xldp${index}a dp$index ldp${index}a vddc 0 cmp_inv wn=0.5u wp=1u" \
            "xldp${index}b dp$index ldp${index}b vddc 0 cmp_inv wn=0.5u wp=1u" \
            "xldn${index}a dn$index ldn${index}a vddc 0 cmp_inv wn=0.5u wp=1u" \
            "xldn${index}b dn$index ldn${index}b vddc 0 cmp_inv wn=0.5u wp=1u" \
            "xlq$index q$index lq$index vddc 0 cmp_inv wn=0.3u wp=0.6u" \
            ".nodeset v(q$index)=0 v(qb$index)={vdd}"
        incr index
    }
    lappend lines "" {*}[search_control $searches [dict get $options vdd]]
    write [file join [folder $options comparators] comparators.sp] $lines
}

# ------------------------------------------------------------------------------
# flash
# ------------------------------------------------------------------------------
# Five dither settings: den clear for the three thresholds, then den set with
# d = 0 to 3 for the dither step, which is read on q1 alone to halve the run
# time. Each search has a flash of its own, so that all seven bisect
# together, and each clock generator drives at most three flashes, nine
# comparators as in the converter.

proc blocks::flash_settings {} {
    return {clear {0 0 0} d0 {1 0 0} d1 {1 1 0} d2 {1 0 1} d3 {1 1 1}}
}

# comparators searched at each dither setting
proc blocks::flash_comparators {setting} {
    expr {$setting eq "clear" ? {0 1 2} : {1}}
}

proc blocks::flash_searches {options} {
    variable flash_span
    variable flash_steps
    set vref [dict get $options vref]
    set searches {}
    foreach {setting controls} [flash_settings] {
        lassign $controls den d0 d1
        set shift [expr {$den * (2 * $d1 + $d0 - 1.5) * $vref / 8.0}]
        foreach comparator [flash_comparators $setting] {
            set name flash_${setting}_$comparator
            set centre [expr {($comparator - 1) * $vref / 2.0 + $shift}]
            lappend searches [list $name $centre $flash_span $flash_steps \
                xf${setting}$comparator.xq$comparator.lp xf${setting}$comparator.xq$comparator.ln \
                q${setting}${comparator}_$comparator]
        }
    }
    return $searches
}

proc blocks::flash_deck {options} {
    set vddc [dict get $options vddc]
    set searches [flash_searches $options]
    set lines [preamble $options "blocks: flash thresholds and dither steps"]
    lappend lines ".option [search_options]" {*}[sources] {*}[bias_loads] ""
    lappend lines "vclk   clk_src 0 pulse({vddc} 0 1n 0.5n 0.5n 20n 50n)" "rclk   clk_src clk 50"
    set index 0
    foreach {setting controls} [flash_settings] {
        set levels [lmap bit $controls {expr {$bit ? "vddc" : "0"}}]
        foreach comparator [flash_comparators $setting] {
            set group [expr {$index / 3}]
            if {$index % 3 == 0} {
                lappend lines "" {*}[clock_group _$group]
            }
            set name xf$setting$comparator
            set q [lmap k {0 1 2} {string cat q${setting}${comparator}_$k}]
            lappend lines "vsp$index fp${index}_src 0 dc 0.55" "vsn$index fn${index}_src 0 dc 0.55" \
                "rsp$index fp${index}_src fp$index 50" "rsn$index fn${index}_src fn$index 50" \
                "$name vdda 0 fp$index fn$index refp refn vcm vrst p1_$group p1e_$group p2_$group lat1_$group [join $levels] [join $q] flash2"
            foreach node $q {
                lappend lines "xl$node $node l$node vddc 0 cmp_inv wn=0.3u wp=0.6u" \
                    ".nodeset v($node)=0"
            }
            foreach k {0 1 2} {
                lappend lines ".nodeset v($name.xq$k.qb)={vdd}"
            }
            incr index
        }
    }
    lappend lines "" {*}[search_control $searches [dict get $options vdd]]
    write [file join [folder $options flash] flash.sp] $lines
}

# Thresholds in units of vref with den clear, and the dither step from q1's
# shift at each d by least squares against d - 1.5.
proc blocks::flash_parameters {found vref} {
    set thresholds {}
    foreach comparator {0 1 2} {
        lappend thresholds [expr {[dict get $found flash_clear_$comparator] / $vref}]
    }
    set sum 0.0
    set weight 0.0
    foreach d {0 1 2 3} {
        set shift [expr {[dict get $found flash_d${d}_1] - [dict get $found flash_clear_1]}]
        set sum [expr {$sum + ($d - 1.5) * $shift}]
        set weight [expr {$weight + ($d - 1.5) ** 2}]
    }
    dict create thresholds $thresholds dither_step [expr {$sum / $weight / $vref}]
}

# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
# The stage's MDAC with its clocks as DC levels: first sampling, its input
# from ideal sources, then amplifying with D = 0 into the next MDAC, which
# samples, and the input capacitance of two comparators. Nodes that only
# capacitors hold (summing nodes, common-mode controls) are tied through
# 1 TH to noiseless controlled sources for the operating point: a summing
# node follows vcmi and a quarter of the output difference, a control follows
# the output common mode. At 10 kHz the inductors are open.
# The sampled noise is the charge that the summing node keeps when pse opens,
# over the total capacitance: the summing node less the capacitor-weighted
# bottom plates, already referred to the input. The amplifier's part is the
# output noise of the amplify phase over the fitted gain. Both are integrated
# from 10 kHz to 100 GHz, so the flicker noise above 10 kHz counts. ngspice
# has no periodic noise analysis, so the figures are estimates.

proc blocks::mdac_cell {stage} {
    expr {$stage < 4 ? "mdac$stage" : "mdac4"}
}

proc blocks::mdac_instance {name stage in out phases} {
    set line "$name vdda vddc 0 ${in}p ${in}n ${out}p ${out}n refp refn vcm vcmi vbp vbpc vbnc vbn"
    set ports "+   $phases"
    if {$stage < 4} {
        append ports " 0 0 0"
    }
    return [list $line "$ports dlp dln dhp dhn [mdac_cell $stage]"]
}

# A summing-node hold follows the output only while its MDAC amplifies. In
# the sampling phase the reset switch already sets the node to vcmi, and a
# hold that still followed the output fought it: the operating point of the
# sampling phase failed at ff_cold for stages 1 and 2.
proc blocks::holds {name out amplify} {
    set lines {}
    foreach side {p n} sign {+ -} {
        lappend lines "bh${name}s$side h${name}s$side 0 v = v(vcmi) $sign 0.25 * (v(${out}p) - v(${out}n)) * v($amplify) / v(vddc)" \
            "lh${name}s$side h${name}s$side $name.sum$side 1e12"
    }
    lappend lines "bh${name}c h${name}c 0 v = 0.34 + (v(${out}p) + v(${out}n)) / 2 - v(vcm)" \
        "lh${name}c h${name}c $name.ctrl 1e12"
    return $lines
}

proc blocks::noise_deck {options stage} {
    variable shares
    variable noise_start
    variable noise_stop
    set next [expr {$stage + 1}]
    set lines [preamble $options "blocks: stage $stage noise, sampling and amplifying"]
    lappend lines {*}[sources] {*}[bias_loads] ""
    lappend lines "* clocks of the stage (ps, pse, pa) and decision D = 0"
    lappend lines "vps  ps  0 dc {vddc}" "vpse pse 0 dc {vddc}" "vpa  pa  0 dc 0"
    lappend lines "vdlp dlp 0 dc {vddc}" "vdln dln 0 dc 0" "vdhp dhp 0 dc 0" "vdhn dhn 0 dc {vddc}" ""
    lappend lines "* input from ideal sources"
    lappend lines "vinps inp 0 dc 0.55 ac 1" "vinns inn 0 dc 0.55" ""
    lappend lines "* stage under test, the next MDAC and two comparators as its load"
    lappend lines {*}[mdac_instance xdut $stage in r "ps pse pa"]
    lappend lines {*}[mdac_instance xnext $next r s "pa pa ps"]
    lappend lines "xcmpp rp 0 cparasitic c=48f" "xcmpn rn 0 cparasitic c=48f"
    foreach {node c} {rp 8f rn 8f sp 8f sn 8f} {
        lappend lines "xw$node $node 0 cparasitic c=$c"
    }
    lappend lines "" {*}[holds xdut r pa] {*}[holds xnext s ps] ""

    # sampled charge over the total capacitance, differential
    set terms {}
    foreach side {p n} sign {+ -} {
        set term "v(xdut.sum$side)"
        foreach {plate share} $shares {
            append term " - $share * v(xdut.bot$plate$side)"
        }
        lappend terms "$sign ($term)"
    }
    lappend lines "bq charge 0 v = [join $terms { }]" ""

    set band "dec 10 [number $noise_start] [number $noise_stop]"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" \
        "noise v(charge) vinps $band" \
        "print onoise_total" \
        "setplot previous" \
        "wrdata sampling.data onoise_spectrum" \
        "alter vps dc = 0" "alter vpse dc = 0" "alter vpa dc = [dict get $options vddc]" \
        "op" \
        "let offset = v(rp) - v(rn)" "let level = (v(rp) + v(rn)) / 2" \
        "echo \"amplify offset \$&offset level \$&level\"" \
        "noise v(rp, rn) vinps $band" \
        "print onoise_total" \
        "setplot previous" \
        "wrdata amplifying.data onoise_spectrum" \
        "rusage time" ".endc" ".end"
    write [file join [folder $options stage$stage] noise.sp] $lines
}

# Mean square of a noise density (V/sqrt(Hz)) over frequency, by the
# trapezoidal rule in log frequency.
proc blocks::integrate_noise {freqs density} {
    measure::numbers "noise, frequency" $freqs 2
    measure::numbers "noise, density" $density 2
    measure::same_length "noise" $freqs $density
    set total 0.0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f0 [lindex $freqs [expr {$i - 1}]]
        set f1 [lindex $freqs $i]
        if {$f0 <= 0 || $f1 <= $f0} {
            error "noise: frequencies must be positive and rising"
        }
        set s0 [expr {[lindex $density [expr {$i - 1}]] ** 2 * $f0}]
        set s1 [expr {[lindex $density $i] ** 2 * $f1}]
        set total [expr {$total + 0.5 * ($s0 + $s1) * log($f1 / $f0)}]
    }
    return $total
}

proc blocks::read_noise {path} {
    variable noise_start
    variable noise_stop
    lassign [measure::read_columns $path {0 1}] freqs density
    if {abs([lindex $freqs 0] / $noise_start - 1) > 1e-3 || abs([lindex $freqs end] / $noise_stop - 1) > 1e-3} {
        error "$path spans [lindex $freqs 0] to [lindex $freqs end] Hz, not the integration band"
    }
    integrate_noise $freqs $density
}

# Input-referred rms in units of vref: the sampled charge, and the amplifier's
# output noise through the stage's gain.
proc blocks::stage_noise {sampling amplifying gain vref} {
    foreach value [list $sampling $amplifying] {
        if {![string is double -strict $value] || $value < 0} {
            error "noise: mean square '$value' is not a positive number"
        }
    }
    if {![string is double -strict $gain] || $gain <= 0} {
        error "noise: gain '$gain' is not positive"
    }
    expr {sqrt($sampling + $amplifying / ($gain * $gain)) / $vref}
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
# Each deck runs in its own folder, at most two at once. Any error line, a
# transient cut short, a time-out of the step or no analysis time fails the
# run, as in converter::run.

proc blocks::check_log {log} {
    if {![file readable $log]} {
        error "ngspice log $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set bad [regexp -all -inline -line {^.*(?:[Ee]rror|ERROR|aborted|[Tt]imestep too small|Unable to open).*$} $text]
    if {[llength $bad]} {
        error "ngspice failed: [lrange $bad 0 4]; see $log"
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "no analysis time in $log"
    }
    return $text
}

proc blocks::finished {channel name} {
    variable running
    variable outcome
    variable logs
    set data [read $channel]
    puts -nonewline [dict get $logs $name] $data
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close [dict get $logs $name]
    dict set outcome $name [list $status $message [clock milliseconds]]
    incr running -1
}

# decks: name and path pairs. Returns name, log text and CPU seconds.
proc blocks::execute {decks} {
    variable jobs
    variable running 0
    variable outcome [dict create]
    variable logs [dict create]
    set started [dict create]
    set queue $decks
    set here [pwd]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue name deck]
            set dir [file dirname $deck]
            dict set logs $name [open [file join $dir [file rootname [file tail $deck]].log] w]
            cd $dir
            set channel [open |[list ngspice -b $deck 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            fileevent $channel readable [list blocks::finished $channel $name]
            dict set started $name [clock milliseconds]
            incr running
        }
        vwait ::blocks::running
    }

    set results [dict create]
    foreach {name deck} $decks {
        lassign [dict get $outcome $name] status message ended
        set log [file join [file dirname $deck] [file rootname [file tail $deck]].log]
        if {$status} {
            error "ngspice failed on $name ([string trim $message]); see $log"
        }
        set text [check_log $log]
        regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds
        dict set results $name [dict create text $text cpu $seconds \
            elapsed [expr {($ended - [dict get $started $name]) / 1000.0}]]
    }
    return $results
}

# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------

proc blocks::run {options} {
    variable misfit_limit
    set vref [dict get $options vref]
    set vddc [dict get $options vddc]
    set times [dict create]

    set results [execute [list bias [bias_deck $options]]]
    set levels [read_bias [dict get $results bias text]]
    dict set times bias [dict get $results bias cpu]

    set decks {}
    foreach stage {1 2 3 4} {
        lappend decks transfer$stage [transfer_deck $options $stage $levels]
    }
    lappend decks comparators [comparator_deck $options] flash [flash_deck $options]
    foreach stage {1 2 3 4} {
        lappend decks noise$stage [noise_deck $options $stage]
    }
    set results [execute $decks]
    foreach {name deck} $decks {
        dict set times $name [dict get $results $name cpu]
    }

    set thresholds [read_searches [dict get $results comparators text] [comparator_searches $options]]
    set flash_found [read_searches [dict get $results flash text] [flash_searches $options]]

    set parameters [dict create corner [dict get $options corner] times $times]
    foreach stage {1 2 3 4} {
        set dir [folder $options stage$stage]
        set rows [read_transfer [file join $dir transfer.data] $stage $vref $vddc]
        set fit [fit_stage $rows]
        if {[dict get $fit misfit] > $misfit_limit} {
            error "stage $stage residues lie up to [format %.4f [dict get $fit misfit]] off the fitted line"
        }
        set amplify [regexp -inline -line {^amplify offset (\S+) level (\S+)$} [dict get $results noise$stage text]]
        if {![llength $amplify]} {
            error "stage $stage noise: no operating point of the amplify phase"
        }
        lassign $amplify - offset level
        if {abs($offset) > 0.05 || abs($level - 0.55) > 0.1} {
            error "stage $stage noise: amplify operating point has outputs $offset V apart at $level V"
        }
        set noise [stage_noise [read_noise [file join $dir sampling.data]] \
            [read_noise [file join $dir amplifying.data]] [dict get $fit gain] $vref]
        dict set parameters stage$stage [dict merge $fit [dict create \
            threshold_lo [expr {[dict get $thresholds stage${stage}_lo] / $vref}] \
            threshold_hi [expr {[dict get $thresholds stage${stage}_hi] / $vref}] \
            noise $noise]]
    }
    foreach stage {5 6} {
        dict set parameters stage$stage [dict get $parameters stage4]
    }
    dict set parameters flash [flash_parameters $flash_found $vref]
    return $parameters
}

proc blocks::write_parameters {parameters path} {
    set lines [list "# bripipe model parameters, corner [dict get $parameters corner], from transistor-level block runs" \
        "# Noise is the input-referred rms of each stage in units of vref, an estimate" \
        "# from .noise: ngspice has no periodic noise analysis and its devices are" \
        "# silent in transient. Stages 5 and 6 take stage 4's values." \
        "#     k  gain       step_lo    step_hi    offset     threshold_lo threshold_hi noise"]
    foreach stage {1 2 3 4 5 6} {
        if {![dict exists $parameters stage$stage]} {
            error "parameters: stage $stage is missing"
        }
        set values {}
        foreach key {gain step_lo step_hi offset threshold_lo threshold_hi noise} {
            set value [dict get $parameters stage$stage $key]
            if {![string is double -strict $value] || $value != $value} {
                error "parameters: stage $stage $key is '$value'"
            }
            lappend values [format %.6f $value]
        }
        lappend lines [format "stage %d  %-10s %-10s %-10s %-10s %-12s %-12s %s" $stage {*}$values]
    }
    if {![dict exists $parameters flash]} {
        error "parameters: the flash is missing"
    }
    set values {}
    foreach value [concat [dict get $parameters flash thresholds] [dict get $parameters flash dither_step]] {
        if {![string is double -strict $value] || $value != $value} {
            error "parameters: flash value '$value'"
        }
        lappend values [format %.6f $value]
    }
    if {[llength $values] != 4} {
        error "parameters: the flash needs three thresholds and a dither step"
    }
    lappend lines "#        threshold0 threshold1 threshold2 dither_step"
    lappend lines [format "flash    %-10s %-10s %-10s %s" {*}$values]

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# by hand
# ------------------------------------------------------------------------------
# tclsh benches/blocks.tcl --corner tt --dir DIR [--header FILE --netlist FILE]
# runs every block run and prints the parameter file. A header and netlist
# given here replace the typical header, as a signoff run would.

proc blocks::main {argv} {
    set passed {}
    set header ""
    set netlist ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --header  { set header [file normalize [lindex $argv [incr i]]] }
            --netlist { set netlist [file normalize [lindex $argv [incr i]]] }
            default   { lappend passed [lindex $argv $i] }
        }
    }
    set options [converter::setup $passed]
    foreach {key path} [list header $header netlist $netlist] {
        if {$path eq ""} { continue }
        if {![file readable $path]} {
            error "$key $path is missing"
        }
        dict set options $key $path
    }

    set began [clock milliseconds]
    set parameters [run $options]
    set path [write_parameters $parameters [file join [dict get $options dir] parameters.txt]]
    set channel [open $path r]
    puts -nonewline [read $channel]
    close $channel
    set total 0.0
    foreach {name seconds} [dict get $parameters times] {
        puts [format "cpu_seconds_%s = %.1f" $name $seconds]
        set total [expr {$total + $seconds}]
    }
    puts [format "cpu_minutes = %.2f" [expr {$total / 60.0}]]
    puts [format "run_minutes = %.2f" [expr {([clock milliseconds] - $began) / 60000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    blocks::main $argv
}
