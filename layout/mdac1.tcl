# ------------------------------------------------------------------------------
# mdac1.tcl  layout of stage 1's MDAC, cell mdac1 (spice/mdac1.spice)
# ------------------------------------------------------------------------------
# The GDS goes to $MDAC1_GDS (default build/layout/mdac1.gds). Every row of
# transistors has a channel of Metal4 tracks above it: terminals rise to their
# track on Metal3, and a net that spans channels drops between them on
# Metal5. The capacitor array keeps to Metal4, Metal5 and TopMetal1.

drc off
crashbackups stop
locking disable

set out [expr {[info exists env(MDAC1_GDS)] ? $env(MDAC1_GDS) : "build/layout/mdac1.gds"}]

# ------------------------------------------------------------------------------
# sizes
# ------------------------------------------------------------------------------
# type, total w (um), l (um) and fingers, as in the schematics

# ota1
array set SIZE {
    xmt   {p 300 0.5  60}   xmi   {p  96 0.13 24}
    xml   {p 100 0.5  20}   xmc   {p 100 0.5  20}
    xmn   {n  80 0.5  16}   xms   {n  55 1    11}   xmf   {n  10 1     2}
    xbt   {p  30 0.5   6}   xbi   {p   8 1     1}   xbr   {p   8 1     1}
    xbd   {n   2 1     1}   xbm   {n   2 1     1}
}
# cmfb: sense, output-refresh and bias-refresh switches
array set SIZE {
    cs.n  {n 2   0.26 1}    cs.p  {p 4   0.26 1}
    co.n  {n 0.5 0.26 1}    co.p  {p 1   0.26 1}
    cr.n  {n 0.3 0.13 1}    cr.p  {p 0.6 0.13 1}
}
# mdac1: switches and drivers
array set SIZE {
    tgl.n {n 12 0.26 2}     tgl.p {p 24 0.26 4}
    tgs.n {n 6  0.26 1}     tgs.p {p 12 0.26 2}
    refh  {p 4  0.13 1}     refl  {n 2  0.13 1}     rst   {n 2 0.13 1}
    inv.n {n 1 0.13 1}      inv.p {p 2 0.13 1}
    invx.n {n 2 0.13 1}     invx.p {p 4 0.13 1}
    nand.n {n 2 0.13 1}     nand.p {p 2 0.13 1}
    nor2.n {n 2 0.13 1}     nor2.p {p 4 0.13 1}
    nor3.n {n 1 0.13 1}     nor3.p {p 3 0.13 1}
    aoi.n  {n 2 0.13 1}     aoi.p  {p 4 0.13 1}
}
# capacitor sides (um): array unit, CMFB sense, CMFB refresh
set CAP(unit)    5.8
set CAP(sense)   5.8
set CAP(refresh) 8.2

# ------------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------------

set PITCH    0.5
set GAP      0.3
set SUPPLIES {vss vdda vddc}

# Nets that hold a charge or set one (the summing nodes, the CMFB's control
# and capacitor plates, the levels it refreshes from, the outputs) keep an
# empty track on each side, because a control line beside them moved the
# output common mode by tens of mV.
set QUIET {sump sumn ctrl ctrl.l ctrl.r sensep sensen refrp refrn outrp outrn
           vbn vbn.l vbn.r vcm vcmi outp outn}

# Each side's CMFB reaches ctrl and vbn under its own names, which join the
# OTA's ctrl and vbn in the OTA's channels, so that ctrl never runs the
# width of the switch rows beside their control lines.
array set ALIAS {ctrl.l ctrl  ctrl.r ctrl  vbn.l vbn  vbn.r vbn}
proc canon {net} {
    global ALIAS
    return [expr {[info exists ALIAS($net)] ? $ALIAS($net) : $net}]
}

# differential pairs, wired as mirror images about the array's middle
set PAIRS {sump sumn outp outn inp inn botfp botfn botap botan botbp botbn
           foldp foldn gatep gaten loadp loadn boostp boostn mirp mirn
           ctrl.l ctrl.r vbn.l vbn.r}
proc partner {net} {
    global PAIRS
    set i [lsearch $PAIRS $net]
    if {$i < 0} { return "" }
    return [lindex $PAIRS [expr {$i ^ 1}]]
}

proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }

# Shapes are painted at the end, metals before vias, because painting a metal
# over a contact would take the contact's metal away.
proc shape {layer x1 y1 x2 y2} {
    global SH
    lappend SH($layer) [list [r5 [expr {min($x1,$x2)}]] [r5 [expr {min($y1,$y2)}]] \
                             [r5 [expr {max($x1,$x2)}]] [r5 [expr {max($y1,$y2)}]]]
}

# bars and pads
proc vbar {layer x y1 y2 {w 0.26}} { shape $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc hbar {layer y x1 x2 {w 0.26}} { shape $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc pad  {layer x y w h} { shape $layer [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }

# vias
proc cut {kind x y} { pad $kind $x $y 0.2 0.2 }
proc m1_to_m3 {x y} {
    pad m1 $x $y 0.26 0.36
    pad m2 $x $y 0.26 0.58
    cut v1 $x $y
    cut v2 $x $y
}
proc topvia {x y} {
    pad m5 $x $y 0.9 0.9
    pad m6 $x $y 1.7 1.7
    pad v5 $x $y 0.62 0.62
}

proc paint_all {} {
    global SH
    foreach layer {psd nsd nwell m1 m2 m3 m4 m5 m6 psc nsc v1 v2 v3 v4 v5} {
        if {![info exists SH($layer)]} continue
        foreach r $SH($layer) {
            box {*}$r
            paint $layer
        }
    }
}

# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------
# The kit's generator centres a device on its origin, with fingers at a pitch
# of l + 0.38 um, its active area from wf/2 - 0.095 down to -wf/2 - 0.095, and
# the gates joined by a Metal1 strap 0.14 to 0.30 um above the active area.

proc devkey {key part} {
    global SIZE
    lassign $SIZE($key) type w l ng
    if {$part eq "half"} {
        if {$ng % 2} { error "$key has an odd finger count and cannot be halved" }
        set w [expr {$w / 2.0}]; set ng [expr {$ng / 2}]
    }
    return [list $type [expr {$w / $ng}] $l $ng]
}

proc devcell {type wf l nf} {
    global CELLS
    set k "$type $wf $l $nf"
    if {![info exists CELLS($k)]} {
        set CELLS($k) [magic::gencell_makecell sg13g2::sg13_lv_${type}mos \
            w $wf l $l nf $nf guard 0 conn_gates 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    return $CELLS($k)
}

proc fingerpitch {l} { return [expr {$l + 0.38}] }
proc footprint {nf l} { return [expr {$nf * [fingerpitch $l] + 0.9}] }

# ------------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------------
# An item is "tap" or {instance size drain gate source ?half? ?m?}. A half
# item draws half the fingers, and an m item is mirrored, with its gate ear on
# the right.

proc row {name kind well items} {
    global ROW
    set ROW($name,kind) $kind
    set ROW($name,well) $well
    set ROW($name,items) $items
}

proc item_width {item} {
    if {$item eq "tap"} { return 1.0 }
    lassign $item inst key d g s
    lassign [devkey $key [part $item]] type wf l nf
    return [footprint $nf $l]
}

proc part {item} { return [expr {"half" in [lrange $item 5 end] ? "half" : ""}] }

proc item_gap {a b} {
    global GAP
    if {$a eq "tap" || $b eq "tap"} { return 0.5 }
    return $GAP
}

proc row_width {name} {
    global ROW
    set w 0.0
    set prev ""
    foreach item $ROW($name,items) {
        if {$prev ne ""} { set w [expr {$w + [item_gap $prev $item]}] }
        set w [expr {$w + [item_width $item]}]
        set prev $item
    }
    return $w
}

# stubs are {net x dy}, dy from the row's reference line, the top of the
# active areas
proc row_place {name x0} {
    global ROW STUBS
    set ROW($name,x0) $x0
    set ROW($name,devs) {}
    set ROW($name,taps) {}
    set STUBS($name) {}
    set h 1.0
    foreach item $ROW($name,items) {
        if {$item ne "tap"} {
            lassign $item inst key d g s
            lassign [devkey $key [part $item]] type wf l nf
            if {$type ne $ROW($name,kind)} { error "$inst is not of row $name's kind" }
            set h [expr {max($h, $wf)}]
        }
    }
    set ROW($name,h) $h
    set x $x0
    set prev ""
    foreach item $ROW($name,items) {
        if {$prev ne ""} { set x [expr {$x + [item_gap $prev $item]}] }
        if {$item eq "tap"} {
            lappend ROW($name,taps) $x
            lappend STUBS($name) [list $ROW($name,well) [expr {$x + 0.5}] [expr {-$h / 2.0}]]
        } else {
            # stripe k at x0f + sg * k * p
            lassign $item inst key d g s
            lassign [devkey $key [part $item]] type wf l nf
            set sg [expr {"m" in [lrange $item 5 end] ? -1 : 1}]
            set p [fingerpitch $l]
            set xc [expr {$x + ($sg > 0 ? 0.75 : 0.15) + $nf * $p / 2.0}]
            set x0f [expr {$xc - $sg * $nf * $p / 2.0}]
            lappend ROW($name,devs) [list $inst $type $wf $l $nf $xc $d $g $s $sg]
            lappend STUBS($name) [list $g [expr {$x0f - $sg * 0.6}] 0.22]
            if {$nf == 1} {
                set yp [expr {min(-$wf / 2.0, -0.22)}]
                lappend STUBS($name) [list $d $x0f $yp] [list $s [expr {$x0f + $sg * $p}] $yp]
            } else {
                lappend STUBS($name) [list $d $x0f -0.45] [list $s [expr {$x0f + $sg * $p}] [expr {0.45 - $wf}]]
            }
        }
        set x [expr {$x + [item_width $item]}]
        set prev $item
    }
    set ROW($name,x1) $x
    # Metal3 clearance
    set xs [lsort -real [lmap st $STUBS($name) {lindex $st 1}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.48} { error "row $name: stubs at $a and $b are too close" }
    }
}

proc row_draw {name Y} {
    global ROW
    set h $ROW($name,h)
    foreach dev $ROW($name,devs) {
        lassign $dev inst type wf l nf xc d g s sg
        set p [fingerpitch $l]
        set cell [devcell $type $wf $l $nf]
        getcell $cell child 0 0 parent [r5 $xc] [r5 [expr {$Y - $wf / 2.0 + 0.095}]]
        set x0f [expr {$xc - $sg * $nf * $p / 2.0}]
        # gate ear
        set xe [expr {$x0f - $sg * 0.6}]
        shape m1 [expr {$xe - $sg * 0.15}] [expr {$Y + 0.14}] $x0f [expr {$Y + 0.30}]
        pad m1 $xe [expr {$Y + 0.22}] 0.3 0.26
        pad m2 $xe [expr {$Y + 0.22}] 0.26 0.58
        cut v1 $xe [expr {$Y + 0.22}]
        cut v2 $xe [expr {$Y + 0.22}]
        if {$nf == 1} {
            set yp [expr {$Y + min(-$wf / 2.0, -0.22)}]
            m1_to_m3 $x0f $yp
            m1_to_m3 [expr {$x0f + $sg * $p}] $yp
        } else {
            # drains on even stripes, sources on odd ones
            set yd [expr {$Y - 0.45}]
            set ys [expr {$Y - $wf + 0.45}]
            set lastd [expr {2 * ($nf / 2) * $p}]
            set lasts [expr {(2 * (($nf - 1) / 2) + 1) * $p}]
            # a one-stripe strap is lengthened to Metal2's least area
            hbar m2 $yd [expr {$x0f - $sg * 0.13}] [expr {$x0f + $sg * max($lastd + 0.13, 0.3)}] 0.3
            hbar m2 $ys [expr {$x0f + $sg * ($p - 0.3)}] [expr {$x0f + $sg * ($lasts + 0.3)}] 0.3
            for {set k 0} {$k <= $nf} {incr k} {
                cut v1 [expr {$x0f + $sg * $k * $p}] [expr {$k % 2 ? $ys : $yd}]
            }
            cut v2 $x0f $yd
            cut v2 [expr {$x0f + $sg * $p}] $ys
        }
    }
    # taps, 1 um wide
    set diff [expr {$ROW($name,kind) eq "p" ? "nsd" : "psd"}]
    set cont [expr {$ROW($name,kind) eq "p" ? "nsc" : "psc"}]
    foreach xt $ROW($name,taps) {
        shape $diff $xt [expr {$Y - $h}] [expr {$xt + 1.0}] $Y
        shape $cont [expr {$xt + 0.2}] [expr {$Y - $h + 0.2}] [expr {$xt + 0.8}] [expr {$Y - 0.2}]
        m1_to_m3 [expr {$xt + 0.5}] [expr {$Y - $h / 2.0}]
    }
    if {$ROW($name,kind) eq "p"} {
        shape nwell [expr {$ROW($name,x0) - 0.6}] [expr {$Y - $h - 0.45}] \
                    [expr {$ROW($name,x1) + 0.6}] [expr {$Y + 0.45}]
    }
}

proc row_below {name} { global ROW; return [expr {$ROW($name,h) + 0.5}] }

# ------------------------------------------------------------------------------
# channels and Metal5 wires
# ------------------------------------------------------------------------------
# A column is sw (the switch rows, full width), ota, drl or drr, and LEVEL
# orders the channels from the top. A Metal5 wire joins a net's tracks in the
# switch rows and in one other column, at the first free place near one of
# its stubs in its lowest channel, and a differential net's partner takes the
# mirror place. A pin is a wire's fixed start on a capacitor (level -1) or a
# guard ring (level 1.5).

proc add_pin {net x y {level -1}} {
    global PINS
    lappend PINS [list $net [r5 $x] $y $level]
}

proc netwidth {net} {
    global SUPPLIES
    return [expr {$net in $SUPPLIES ? 0.74 : 0.26}]
}

# quiet nets keep a wire's room clear on Metal5 too
proc link_free {x w lo hi {mine ""}} {
    global LINKS QUIET
    foreach l $LINKS {
        lassign $l net x2 lo2 hi2
        set room [expr {$net in $QUIET || $mine in $QUIET ? 0.55 : 0.3}]
        if {abs($x - $x2) < ($w + [netwidth $net]) / 2.0 + $room && $lo <= $hi2 && $lo2 <= $hi} { return 0 }
    }
    return 1
}

proc make_links {} {
    global STUBS COL LEVEL LINKS XLIM PINS
    set chans [dict create]
    foreach r [lsort [array names COL]] {
        foreach st $STUBS($r) {
            lassign $st net x
            if {![dict exists $chans $net] || $r ni [dict get $chans $net]} { dict lappend chans $net $r }
        }
    }
    set groups {}
    dict for {net rows} $chans {
        if {[canon $net] ne $net} {
            set own [lmap r [dict get $chans [canon $net]] {expr {$COL($r) eq "ota" ? $r : [continue]}}]
            lappend groups [list $net ota [concat $rows $own]]
            continue
        }
        set sw [lmap r $rows {expr {$COL($r) eq "sw" ? $r : [continue]}}]
        set cols [lsort -unique [lmap r $rows {expr {$COL($r) eq "sw" ? [continue] : $COL($r)}}]]
        # a net in two columns but in no switch row meets on the last switch row's channel
        if {$sw eq "" && [llength $cols] > 1} { set sw swp }
        foreach c $cols {
            set own [lmap r $rows {expr {$COL($r) eq $c ? $r : [continue]}}]
            if {[llength $sw] + [llength $own] > 1} { lappend groups [list $net $c [concat $sw $own]] }
        }
        if {$cols eq "" && [llength $sw] > 1} { lappend groups [list $net sw $sw] }
    }
    # pins first, each continued down to its net's rows where free
    set taken {}
    foreach pin $PINS {
        lassign $pin net x y plevel
        set best ""
        foreach g $groups {
            lassign $g gnet c rows
            if {$gnet ne $net || $g in $taken} continue
            lassign $XLIM($c) xl xr
            if {$x < $xl || $x > $xr} continue
            if {$best eq "" || [lindex $best 1] eq "sw"} { set best $g }
        }
        set mate [partner $net]
        if {$best ne "" && $mate ne "" && ($x < $::acx) != ([lsearch $::PAIRS $net] % 2 == 0)} { set best "" }
        set rows ""
        if {$best ne ""} {
            set rows [lindex $best 2]
            set hi [tcl::mathfunc::max {*}[lmap r $rows {set LEVEL($r)}]]
            if {[link_free $x [netwidth $net] $plevel $hi $net]} { lappend taken $best } else { set rows "" }
        }
        if {$rows eq ""} {
            # else down to the net's first row below the pin, in reach of x
            set own {}
            foreach r [dict get $chans $net] {
                lassign $XLIM($COL($r)) xl xr
                if {$LEVEL($r) > $plevel && $x >= $xl && $x <= $xr} { lappend own [list $r $LEVEL($r)] }
            }
            if {$own eq ""} { error "the pin of $net at $x reaches none of its rows" }
            lassign [lindex [lsort -integer -index 1 $own] 0] row hi
            set rows [list $row]
            if {![link_free $x [netwidth $net] $plevel $hi $net]} { error "the wire from $net's pin at $x is blocked" }
        }
        lappend LINKS [list $net $x $plevel $hi $rows $y]
    }
    set groups [lmap g $groups {expr {$g in $taken ? [continue] : $g}}]
    # longest wires first
    set keyed {}
    foreach g $groups {
        lassign $g net c rows
        set levels [lmap r $rows {set LEVEL($r)}]
        lappend keyed [list [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}] $net $c $rows]
    }
    set placed {}
    foreach g [lsort -integer -decreasing -index 0 [lsort -index 1 $keyed]] {
        lassign $g span net c rows
        if {"$net $c" in $placed} continue
        set levels [lmap r $rows {set LEVEL($r)}]
        set lo [tcl::mathfunc::min {*}$levels]
        set hi [tcl::mathfunc::max {*}$levels]
        # near the stubs of the lowest channel, or an alias's own (highest) one
        set order [lsort -integer -index 1 [lmap r $rows {list $r $LEVEL($r)}]]
        set low [lindex $order [expr {[canon $net] eq $net ? "end" : 0}] 0]
        set cands [lsort -real [lmap st $STUBS($low) {expr {[lindex $st 0] eq $net ? [lindex $st 1] : [continue]}}]]
        # partner at the mirror place
        set mate [partner $net]
        set mrows [lmap r $rows {set r}]
        if {$mate ne "" && [lsearch -exact -index 1 $keyed $mate] >= 0} {
            set mg [lsearch -inline -exact -index 1 [lmap k $keyed {expr {[lindex $k 2] eq $c ? $k : [continue]}}] $mate]
            if {$mg eq "" || [lindex $mg 3] ne $rows} { set mate "" }
        } else { set mate "" }
        lassign $XLIM($c) xl xr
        set w [netwidth $net]
        set found ""
        foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 10 -10 12 -12 15 -15 20 -20 25 -25 30 -30 40 -40 50 -50 60 -60 80 -80} {
            foreach x0 $cands {
                set x [r5 [expr {$x0 + 0.5 * $step}]]
                if {$x < $xl || $x > $xr || ![link_free $x $w $lo $hi $net]} continue
                if {$mate ne ""} {
                    set xm [r5 [expr {2 * $::acx - $x}]]
                    if {abs($xm - $x) < $w + 0.3 || $xm < $xl || $xm > $xr || ![link_free $xm $w $lo $hi $mate]} continue
                }
                set found $x; break
            }
            if {$found ne ""} break
        }
        if {$found eq ""} { error "no room for the Metal5 wire of $net" }
        lappend LINKS [list $net $found $lo $hi $rows ""]
        lappend placed "$net $c"
        if {$mate ne ""} {
            lappend LINKS [list $mate [r5 [expr {2 * $::acx - $found}]] $lo $hi $rows ""]
            lappend placed "$mate $c"
        }
    }
}

# Tracks are packed first fit from the left. A pair with mirror-image spans
# shares a track, or takes two neighbouring ones, and a supply takes two.
proc track_clear {used k a b} {
    if {$k < 0} { return 1 }
    if {$k >= [llength $used]} { return 1 }
    foreach iv [lindex $used $k] {
        lassign $iv c d
        if {$a < $d + 0.9 && $c < $b + 0.9} { return 0 }
    }
    return 1
}

proc track_take {varname k span} {
    upvar $varname used
    if {$k < 0} return
    while {[llength $used] <= $k} { lappend used {} }
    lset used $k [concat [lindex $used $k] [list $span]]
}

proc pack {} {
    global STUBS COL LINKS TRACK NTRK acx QUIET
    foreach r [array names COL] {
        set xs [dict create]
        foreach st $STUBS($r) { dict lappend xs [lindex $st 0] [lindex $st 1] }
        foreach l $LINKS {
            lassign $l net x lo hi rows
            if {$r in $rows} { dict lappend xs [landing $r $net] $x }
        }
        set span [dict create]
        dict for {net list} $xs {
            # Metal4's least area
            set a [tcl::mathfunc::min {*}$list]
            set b [tcl::mathfunc::max {*}$list]
            if {$b - $a < 0.3} { set m [expr {($a + $b) / 2.0}]; set a [expr {$m - 0.15}]; set b [expr {$m + 0.15}] }
            dict set span $net [list $a $b]
        }
        # units {left nets mode}, mode one, two or wide
        set units {}
        set seen {}
        foreach net [lsort [dict keys $span]] {
            if {$net in $seen} continue
            lassign [dict get $span $net] a b
            set mate [partner $net]
            if {$mate ne "" && [dict exists $span $mate]} {
                lassign [dict get $span $mate] c d
                if {abs($a + $d - 2 * $acx) < 0.05 && abs($b + $c - 2 * $acx) < 0.05} {
                    lappend seen $net $mate
                    set mode [expr {$b + 0.9 < $c || $d + 0.9 < $a ? "one" : "two"}]
                    lappend units [list [expr {min($a, $c)}] [list $net $mate] $mode]
                    continue
                }
            }
            lappend seen $net
            lappend units [list $a [list $net] [expr {[netwidth $net] > 0.5 ? "wide" : "one"}]]
        }
        # used: tracks' spans; guard: the empty tracks beside quiet nets, which
        # other guards may share
        set used {}
        set guard {}
        foreach u [lsort -real -index 0 $units] {
            lassign $u left nets mode
            set n [expr {$mode eq "one" ? 1 : 2}]
            set quiet [expr {[llength [lmap net $nets {expr {$net in $QUIET ? $net : [continue]}}]] > 0}]
            set hull [list [tcl::mathfunc::min {*}[lmap net $nets {lindex [dict get $span $net] 0}]] \
                           [tcl::mathfunc::max {*}[lmap net $nets {lindex [dict get $span $net] 1}]]]
            set k 0
            while 1 {
                set ok 1
                foreach net $nets i [expr {$mode eq "two" ? {0 1} : [lrepeat [llength $nets] 0]}] {
                    for {set j 0} {$j < ($mode eq "wide" ? 2 : 1)} {incr j} {
                        set t [expr {$k + $i + $j}]
                        if {![track_clear $used $t {*}[dict get $span $net]] || ![track_clear $guard $t {*}[dict get $span $net]]} { set ok 0 }
                    }
                }
                if {$quiet && !([track_clear $used [expr {$k - 1}] {*}$hull] && [track_clear $used [expr {$k + $n}] {*}$hull])} { set ok 0 }
                if {$ok} break
                incr k
            }
            foreach net $nets i [expr {$mode eq "two" ? {0 1} : [lrepeat [llength $nets] 0]}] {
                for {set j 0} {$j < ($mode eq "wide" ? 2 : 1)} {incr j} {
                    track_take used [expr {$k + $i + $j}] [dict get $span $net]
                }
                set pos [expr {$mode eq "wide" ? $k + 0.5 : $k + $i}]
                set TRACK($r,$net) [concat $pos [dict get $span $net]]
            }
            if {$quiet} {
                track_take guard [expr {$k - 1}] $hull
                track_take guard [expr {$k + $n}] $hull
            }
        }
        set NTRK($r) [expr {max([llength $used], [llength $guard])}]
    }
}

# the net whose track a wire of net lands on in row r
proc landing {r net} {
    global STUBS
    foreach st $STUBS($r) { if {[lindex $st 0] eq $net} { return $net } }
    return [canon $net]
}

proc stack {rows ytop} {
    global NTRK Y PITCH
    foreach r $rows {
        set Y($r) [expr {$ytop - 0.75 - max($NTRK($r), 1) * $PITCH}]
        set ytop [expr {$Y($r) - [row_below $r]}]
    }
    return $ytop
}

proc track_y {r net} {
    global TRACK Y PITCH
    return [expr {$Y($r) + 0.75 + [lindex $TRACK($r,$net) 0] * $PITCH}]
}

proc draw_wiring {} {
    global STUBS COL TRACK LINKS Y
    foreach r [array names COL] {
        foreach st $STUBS($r) {
            lassign $st net x dy
            set yt [track_y $r $net]
            vbar m3 $x [expr {$Y($r) + $dy - 0.16}] [expr {$yt + 0.16}]
            cut v3 $x $yt
        }
        foreach key [array names TRACK "$r,*"] {
            set net [string range $key [string length "$r,"] end]
            lassign $TRACK($key) k a b
            hbar m4 [track_y $r $net] [expr {$a - 0.2}] [expr {$b + 0.2}] [netwidth $net]
        }
    }
    foreach l $LINKS {
        lassign $l net x lo hi rows pin
        set ys [lmap r $rows {track_y $r [landing $r $net]}]
        foreach y $ys { cut v4 $x $y }
        if {$pin ne ""} { lappend ys $pin }
        set w [netwidth $net]
        set e [expr {max($w / 2, 0.16)}]
        vbar m5 $x [expr {[tcl::mathfunc::min {*}$ys] - $e}] [expr {[tcl::mathfunc::max {*}$ys] + $e}] $w
    }
}

# ------------------------------------------------------------------------------
# capacitor array
# ------------------------------------------------------------------------------
# Units in rows r0 to r3 inside a ring of dummies; r0 and r3 are the positive
# side (top plates on sump), r1 and r2 the negative side. F is Cf, A Cs_a and
# B Cs_b. Each group is made of pairs that are point-symmetric about the
# centre, so its centroid is the centre. The top plates leave through the
# middle gap (g2) and the bottom plates through g1 and g3, on Metal4. The
# dummies' plates are all tied to vss, so that LVS drops them as shorted.

set ARRAY(pattern) {
    {F A F B}
    {F A F B}
    {B F A F}
    {B F A F}
}
set ARRAY(side) {p n n p}
set ARRAY(gaps)   {1.0 4.0 2.7 4.0 1.0}
set ARRAY(rowgap) 1.0
set ARRAY(lines)  {botfp botap botbp botbn botan botfn}

proc draw_array {ax0 ay0} {
    global ARRAY CAP
    set u $CAP(unit)
    set s [expr {$u + 1.2}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $u l $u]
    # column and row edges
    set x $ax0
    set cx {}
    foreach g [concat $ARRAY(gaps) 0] { lappend cx $x; set x [expr {$x + $s + $g}] }
    set cy {}
    set y $ay0
    for {set i 0} {$i < 6} {incr i} { lappend cy $y; set y [expr {$y + $s + $ARRAY(rowgap)}] }
    set ARRAY(y1) [expr {$y - $ARRAY(rowgap)}]
    set ARRAY(x1) [expr {[lindex $cx 5] + $s}]
    set gl [list [expr {[lindex $cx 0] + $s}] [expr {[lindex $cx 1] + $s}] [expr {[lindex $cx 2] + $s}] \
                 [expr {[lindex $cx 3] + $s}] [expr {[lindex $cx 4] + $s}]]
    # units and dummies
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            getcell $cell child 0 0 parent [r5 [expr {[lindex $cx $j] + $s/2}]] [r5 [expr {[lindex $cy $i] + $s/2}]]
        }
    }
    # dummy ring
    set ring {}
    for {set j 0} {$j < 6} {incr j} { lappend ring [list 0 $j] }
    for {set i 1} {$i < 6} {incr i} { lappend ring [list $i 5] }
    for {set j 4} {$j >= 0} {incr j -1} { lappend ring [list 5 $j] }
    for {set i 4} {$i >= 0} {incr i -1} { lappend ring [list $i 0] }
    foreach a [lrange $ring 0 end-1] b [lrange $ring 1 end] {
        lassign $a i1 j1; lassign $b i2 j2
        set xa [expr {[lindex $cx $j1] + $s/2}]; set ya [expr {[lindex $cy $i1] + $s/2}]
        set xb [expr {[lindex $cx $j2] + $s/2}]; set yb [expr {[lindex $cy $i2] + $s/2}]
        if {$i1 == $i2} {
            shape m5 $xa [expr {$ya - $s/2}] $xb [expr {$ya + $s/2}]
            hbar m6 $ya $xa $xb 2.0
        } else {
            shape m5 [expr {$xa - $s/2}] $ya [expr {$xa + $s/2}] $yb
            vbar m6 $xa $ya $yb 2.0
        }
    }
    # dummies' plates joined, and tied to vss
    topvia [expr {[lindex $gl 0] + [lindex $ARRAY(gaps) 0] / 2.0}] [expr {[lindex $cy 5] + $s/2}]
    add_pin vss [expr {[lindex $gl 0] + [lindex $ARRAY(gaps) 0] / 2.0}] $ay0
    # core units
    set ybot [expr {$ay0 - 0.5}]
    set gx(1) [lindex $gl 1]; set gx(3) [lindex $gl 3]
    foreach gi {1 3} { foreach net $ARRAY(lines) { set top($gi,$net) "" } }
    for {set r 0} {$r < 4} {incr r} {
        set i [expr {4 - $r}]
        set yc [expr {[lindex $cy $i] + $s/2}]
        set side [lindex $ARRAY(side) $r]
        for {set c 0} {$c < 4} {incr c} {
            set j [expr {$c + 1}]
            set net bot[string tolower [lindex $ARRAY(pattern) $r $c]]$side
            set gi [expr {$c < 2 ? 1 : 3}]
            set k [lsearch $ARRAY(lines) $net]
            set xl [expr {$gx($gi) + 0.5 + $k * 0.6}]
            if {$c % 2 == 0} {
                # bottom-plate tab
                set yt [expr {$yc + 1.5}]
                shape m5 [expr {[lindex $cx $j] + $s - 0.5}] [expr {$yt - 0.25}] [expr {$xl + 0.2}] [expr {$yt + 0.25}]
            } else {
                set yt [expr {$yc - 1.5}]
                shape m5 [expr {$xl - 0.2}] [expr {$yt - 0.25}] [expr {[lindex $cx $j] + 0.5}] [expr {$yt + 0.25}]
            }
            cut v4 $xl $yt
            if {$top($gi,$net) eq "" || $yt > $top($gi,$net)} { set top($gi,$net) $yt }
        }
        # top plates
        hbar m6 $yc [expr {[lindex $cx 1] + 0.8}] [expr {[lindex $cx 4] + $s - 0.8}] 2.0
        if {$side eq "p"} {
            set xv [expr {[lindex $gl 2] + 0.75}]
            set sum sump
        } else {
            set xv [expr {[lindex $gl 2] + [lindex $ARRAY(gaps) 2] - 0.75}]
            set sum sumn
        }
        topvia $xv $yc
        shape m5 [expr {$xv - 0.3}] [expr {$yc - 1.0}] [expr {$xv + 0.3}] $yc
        cut v4 $xv [expr {$yc - 0.8}]
        if {![info exists top(s,$sum)] || $yc > $top(s,$sum)} { set top(s,$sum) $yc; set sx($sum) $xv }
    }
    foreach sum {sump sumn} {
        vbar m4 $sx($sum) [expr {$ybot - 0.16}] [expr {$top(s,$sum) - 0.8 + 0.16}]
        cut v4 $sx($sum) $ybot
        add_pin $sum $sx($sum) $ybot
    }
    foreach gi {1 3} {
        foreach net $ARRAY(lines) {
            if {$top($gi,$net) eq ""} continue
            set k [lsearch $ARRAY(lines) $net]
            set xl [expr {$gx($gi) + 0.5 + $k * 0.6}]
            vbar m4 $xl [expr {$ybot - 0.16}] [expr {$top($gi,$net) + 0.16}]
            cut v4 $xl $ybot
            add_pin $net $xl $ybot
        }
    }
}

# CMFB capacitors, from the array outwards: {instance side top bottom}. Any
# further capacitor (an output load) takes one more line; its nets need a track
# in the NMOS switch row's channel, as outp, outn and vss have.
set CMFBCAPS(p) [list \
    [list xcsp $CAP(sense)   ctrl.l sensep] \
    [list xcrp $CAP(refresh) refrp  outrp] \
]
set CMFBCAPS(n) [list \
    [list xcsn $CAP(sense)   ctrl.r sensen] \
    [list xcrn $CAP(refresh) refrn  outrn] \
]

# bottom plate down on Metal5, top plate on TopMetal1 to a TopVia1 below
proc cmfb_cap {c side xc y0} {
    lassign $c inst u top bot
    set s [expr {$u + 1.2}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $u l $u]
    set yc [expr {$y0 + $s / 2.0}]
    getcell $cell child 0 0 parent [r5 $xc] [r5 $yc]
    set sg [expr {$side eq "p" ? 1 : -1}]
    add_pin $bot [expr {$xc + $sg * 1.5}] $y0
    set yv [expr {$y0 - 1.0}]
    set xt [expr {$xc - $sg * min(1.2, $u / 2.0 - 1.05)}]
    vbar m6 $xt [expr {$yv - 0.85}] [expr {$yc - $u / 2.0 + 0.4}] 1.7
    topvia $xt $yv
    add_pin $top $xt $yv
    return $s
}

proc draw_cmfb_caps {side x dir y0} {
    global CMFBCAPS
    foreach c $CMFBCAPS($side) {
        set s [expr {[lindex $c 1] + 1.2}]
        cmfb_cap $c $side [expr {$x + $dir * $s / 2.0}] $y0
        set x [expr {$x + $dir * ($s + 2.0)}]
    }
    return [expr {$x - $dir * 2.0}]
}

# ------------------------------------------------------------------------------
# the circuit
# ------------------------------------------------------------------------------
# Instance names follow the schematics. A transmission gate's devices are
# INSTANCE.n and INSTANCE.p, and the halves of a split device INSTANCE.a and
# INSTANCE.b.

# Each side's CMFB switches sit at its own end of the switch rows, and the
# resets and output short in the middle, so that both outputs and both
# summing nodes see mirror-image wiring. Asymmetric wiring here cost a slow
# settling tail.

# switch NMOS
row swn n vss {
    tap
    {xn2     cr.n  refrp  pat  vbn.l}
    {xn6     cr.n  refrp  pst  ctrl.l}
    {xn1     co.n  outrp  pat  vcm}
    {xn5     co.n  outrp  pst  outp}
    {xn9     cs.n  sensep tstb outp}
    tap
    {xsaip.n tgs.n botap int  inp}
    {xsacp.n tgs.n botap cmat vcm}
    {xsalp   refl  botap ant  refn}
    tap
    {xsbip.n tgs.n botbp int  inp}
    {xsbcp.n tgs.n botbp cmt  vcm}
    {xsblp   refl  botbp bnt  refn}
    {xsfip.n tgs.n botfp int  inp}
    {xsfcp.n tgs.n botfp cmt  vcm}
    {xsfop.n tgl.n botfp fbt  outp}
    {xssp    rst   sump  pse  vcmi}
    {xsout.n tgl.n outp  pst  outn}
    {xssn    rst   sumn  pse  vcmi m}
    {xsfon.n tgl.n botfn fbt  outn m}
    {xsfcn.n tgs.n botfn cmt  vcm m}
    {xsfin.n tgs.n botfn int  inn m}
    {xsbhn   refl  botbn bpt  refn m}
    {xsbcn.n tgs.n botbn cmt  vcm m}
    {xsbin.n tgs.n botbn int  inn m}
    tap
    {xsahn   refl  botan apt  refn m}
    {xsacn.n tgs.n botan cmat vcm m}
    {xsain.n tgs.n botan int  inn m}
    tap
    {xn10    cs.n  sensen tstb outn m}
    {xn7     co.n  outrn  pst  outn m}
    {xn3     co.n  outrn  pat  vcm m}
    {xn8     cr.n  refrn  pst  ctrl.r m}
    {xn4     cr.n  refrn  pat  vbn.r m}
    tap
}

# switch PMOS, in the same order
row swp p vdda {
    tap
    {xp2     cr.p  refrp  pab  vbn.l}
    {xp6     cr.p  refrp  psb  ctrl.l}
    {xp1     co.p  outrp  pab  vcm}
    {xp5     co.p  outrp  psb  outp}
    {xp9     cs.p  sensep tst  outp}
    tap
    {xsaip.p tgs.p botap inb  inp}
    {xsacp.p tgs.p botap cmab vcm}
    {xsahp   refh  botap apb  refp}
    tap
    {xsbip.p tgs.p botbp inb  inp}
    {xsbcp.p tgs.p botbp cmb  vcm}
    {xsbhp   refh  botbp bpb  refp}
    {xsfip.p tgs.p botfp inb  inp}
    {xsfcp.p tgs.p botfp cmb  vcm}
    {xsfop.p tgl.p botfp fbb  outp}
    {xsout.p tgl.p outp  psb  outn}
    {xsfon.p tgl.p botfn fbb  outn m}
    {xsfcn.p tgs.p botfn cmb  vcm m}
    {xsfin.p tgs.p botfn inb  inn m}
    {xsbln   refh  botbn bnb  refp m}
    {xsbcn.p tgs.p botbn cmb  vcm m}
    {xsbin.p tgs.p botbn inb  inn m}
    tap
    {xsaln   refh  botan anb  refp m}
    {xsacn.p tgs.p botan cmab vcm m}
    {xsain.p tgs.p botan inb  inn m}
    tap
    {xp10    cs.p  sensen tst  outn m}
    {xp7     co.p  outrn  psb  outn m}
    {xp3     co.p  outrn  pab  vcm m}
    {xp8     cr.p  refrn  psb  ctrl.r m}
    {xp4     cr.p  refrn  pab  vbn.r m}
    tap
}

# OTA, with inp on sumn and inn on sump; input pair cross-coupled over two
# rows, in its own n-well on tail
row omt p vdda {
    tap {xmt.a xmt tail vbp vdda half} tap {xmt.b xmt tail vbp vdda half m} tap
}
row op1 p tail {
    tap {xmi1.a xmi foldn sumn tail half} {xmi2.a xmi foldp sump tail half m} tap
}
row op2 p tail {
    tap {xmi2.b xmi foldp sump tail half} {xmi1.b xmi foldn sumn tail half m} tap
}
row oml p vdda {
    tap {xbt1 xbt boostp vbp vdda} {xml1 xml loadp vbp vdda} tap
        {xml2 xml loadn vbp vdda m} {xbt2 xbt boostn vbp vdda m} tap
}
row omc p vdda {
    tap {xbi1 xbi gatep foldp boostp} {xbr1 xbr mirp vbnc boostp} {xmc1 xmc outp vbpc loadp} tap
        {xmc2 xmc outn vbpc loadn m} {xbr2 xbr mirn vbnc boostn m} {xbi2 xbi gaten foldn boostn m} tap
}
row omn n vss {
    tap {xmn1 xmn outp gatep foldp} tap {xmn2 xmn outn gaten foldn m} tap
}
row oms n vss {
    tap {xbd1 xbd mirp mirp vss} {xbm1 xbm gatep mirp vss} {xms1 xms foldp vbn vss} {xmf1 xmf foldp ctrl vss} tap
        {xmf2 xmf foldn ctrl vss m} {xms2 xms foldn vbn vss m} {xbm2 xbm gaten mirn vss m} {xbd2 xbd mirn mirn vss m} tap
}

# drivers and gates
proc gate {type inst args} {
    set n {}; set p {}
    switch $type {
        inv - invx {
            lassign $args in out
            lappend n [list $inst.n $type.n $out $in vss]
            lappend p [list $inst.p $type.p $out $in vddc]
        }
        nand2 {
            lassign $args a b out
            lappend n [list $inst.na nand.n $out $a $inst.mid] [list $inst.nb nand.n $inst.mid $b vss]
            lappend p [list $inst.pa nand.p $out $a vddc] [list $inst.pb nand.p $out $b vddc]
        }
        nor2 {
            lassign $args a b out
            lappend n [list $inst.na nor2.n $out $a vss] [list $inst.nb nor2.n $out $b vss]
            lappend p [list $inst.pa nor2.p $inst.mid $a vddc] [list $inst.pb nor2.p $out $b $inst.mid]
        }
        nor3 {
            lassign $args a b c out
            lappend n [list $inst.na nor3.n $out $a vss] [list $inst.nb nor3.n $out $b vss] \
                      [list $inst.nc nor3.n $out $c vss]
            lappend p [list $inst.pa nor3.p $inst.mid1 $a vddc] [list $inst.pb nor3.p $inst.mid2 $b $inst.mid1] \
                      [list $inst.pc nor3.p $out $c $inst.mid2]
        }
        aoi22 {
            lassign $args a1 a2 b1 b2 out
            lappend n [list $inst.na1 aoi.n $out $a1 $inst.mida] [list $inst.na2 aoi.n $inst.mida $a2 vss] \
                      [list $inst.nb1 aoi.n $out $b1 $inst.midb] [list $inst.nb2 aoi.n $inst.midb $b2 vss]
            lappend p [list $inst.pa1 aoi.p $inst.top $a1 vddc] [list $inst.pa2 aoi.p $inst.top $a2 vddc] \
                      [list $inst.pb1 aoi.p $out $b1 $inst.top] [list $inst.pb2 aoi.p $out $b2 $inst.top]
        }
    }
    return [list $n $p]
}

# a block at each side of the OTA, three pairs of rows each; the positive
# side's DAC gates on the left
set DRIVERS(drl) {
    {{invx xips1 ps psb} {invx xips2 psb pst} tap {invx xipa1 pa pab} {invx xipa2 pab pat}}
    {{nor2 xgin psb cal int} {invx xiin int inb} tap {nand2 xgcm ps cal cmb} {inv xicm cmb cmt}}
    {{aoi22 xgap pa dlp cmt injp apb} tap {inv xiap apb apt} {nand2 xgbp pa dhp bpb} {inv xibp bpb bpt}}
}
set DRIVERS(drr) {
    {{nor3 xgcma cmb injp injn cmat} {inv xicma cmat cmab} tap {nand2 xgtst injp injn tstb}}
    {{inv xitst tstb tst} {nand2 xgfb pa tstb fbb} tap {invx xifb fbb fbt} {nand2 xgbn pa dhn bnb}}
    {{aoi22 xgan pa dln cmt injn anb} tap {inv xian anb ant} {inv xibn bnb bnt}}
}
foreach blk {drl drr} {
    set STACKS($blk) {}
    set k 0
    foreach pair $DRIVERS($blk) {
        incr k
        set n {tap}; set p {tap}
        foreach g $pair {
            if {$g eq "tap"} { lappend n tap; lappend p tap; continue }
            lassign [gate {*}$g] gn gp
            lappend n {*}$gn
            lappend p {*}$gp
        }
        lappend n tap; lappend p tap
        row ${blk}n$k n vss $n
        row ${blk}p$k p vddc $p
        lappend STACKS($blk) ${blk}n$k ${blk}p$k
    }
}

# ------------------------------------------------------------------------------
# place, wire, write
# ------------------------------------------------------------------------------

set PORTS {vdda vddc vss inp inn outp outn refp refn vcm vcmi vbp vbpc vbnc vbn
           ps pse pa cal injp injn dlp dln dhp dhn}

cellname create mdac1
load mdac1
box values 0 0 0 0

set STACKS(sw)  {swn swp}
set STACKS(ota) {op1 op2 oms omn omc oml omt}
set COLUMNS {ota drl drr}
set lvl 0
foreach r $STACKS(sw) { set COL($r) sw; set LEVEL($r) $lvl; incr lvl }
foreach c $COLUMNS {
    set l $lvl
    foreach r $STACKS($c) { set COL($r) $c; set LEVEL($r) $l; incr l }
}
set LINKS {}
set PINS {}

# capacitors
draw_array 0 0
set acx [expr {$ARRAY(x1) / 2.0}]
set capx0 [draw_cmfb_caps p -3.0 -1 0]
set capx1 [draw_cmfb_caps n [expr {$ARRAY(x1) + 3.0}] 1 0]

# rows, symmetric about the array's middle
foreach r $STACKS(sw) {
    row_place $r 0.0
    set xc [lindex [lsearch -inline -index 0 $ROW($r,devs) "xsout.[string index $r 2]"] 5]
    row_place $r [expr {$acx - ($xc - 0.3)}]
}
set otaw [tcl::mathfunc::max {*}[lmap r $STACKS(ota) {row_width $r}]]
foreach r $STACKS(ota) { row_place $r [expr {$acx - [row_width $r] / 2.0}] }
set drw [tcl::mathfunc::max {*}[lmap r [concat $STACKS(drl) $STACKS(drr)] {row_width $r}]]
foreach r $STACKS(drl) { row_place $r [expr {$acx - $otaw / 2.0 - 4.0 - $drw}] }
foreach r $STACKS(drr) { row_place $r [expr {$acx + $otaw / 2.0 + 4.0}] }
foreach c [concat sw $COLUMNS] {
    set XLIM($c) [list [expr {[tcl::mathfunc::min {*}[lmap r $STACKS($c) {set ROW($r,x0)}]] - 0.5}] \
                       [expr {[tcl::mathfunc::max {*}[lmap r $STACKS($c) {set ROW($r,x1)}]] + 0.5}]]
}
# a driver block's Metal5 wires may also pass just outside its ring
set XLIM(drl) [list [expr {[lindex $XLIM(drl) 0] - 4.0}] [lindex $XLIM(drl) 1]]
set XLIM(drr) [list [lindex $XLIM(drr) 0] [expr {[lindex $XLIM(drr) 1] + 4.0}]]
set XLIM(sw) [list [expr {min([lindex $XLIM(sw) 0], [lindex $XLIM(drl) 0], $capx0)}] \
                   [expr {max([lindex $XLIM(sw) 1], [lindex $XLIM(drr) 1], $capx1)}]]

# guard rings' vss pins
foreach c {drl drr} {
    set RING($c,x0) [expr {[tcl::mathfunc::min {*}[lmap r $STACKS($c) {set ROW($r,x0)}]] - 2.0}]
    set RING($c,x1) [expr {[tcl::mathfunc::max {*}[lmap r $STACKS($c) {set ROW($r,x1)}]] + 2.0}]
    set RING($c,x) [expr {$c eq "drl" ? $RING($c,x0) + 0.5 : $RING($c,x1) - 0.5}]
    add_pin vss $RING($c,x) ring 1.5
}

make_links
pack

set ybot [stack $STACKS(sw) -1.5]
set yota [stack $STACKS(ota) [expr {$ybot - 0.3}]]
foreach c {drl drr} {
    set ydrv [stack $STACKS($c) [expr {$ybot - 3.0}]]
    set RING($c,y1) [expr {$ybot - 1.0}]
    set RING($c,y0) [expr {$ydrv - 1.5}]
}

foreach c [concat sw $COLUMNS] { foreach r $STACKS($c) { row_draw $r $Y($r) } }

# guard rings, 1 um of p+
foreach c {drl drr} {
    lassign [list $RING($c,x0) $RING($c,y0) $RING($c,x1) $RING($c,y1)] X0 Y0 X1 Y1
    foreach {x0 y0 x1 y1} [list $X0 $Y0 $X1 [expr {$Y0 + 1.0}]  $X0 [expr {$Y1 - 1.0}] $X1 $Y1 \
                                $X0 $Y0 [expr {$X0 + 1.0}] $Y1  [expr {$X1 - 1.0}] $Y0 $X1 $Y1] {
        shape psd $x0 $y0 $x1 $y1
        shape m1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
        shape psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    }
    set rx $RING($c,x)
    set ry [expr {$Y1 - 0.5}]
    m1_to_m3 $rx $ry
    pad m3 $rx $ry 0.26 0.58
    pad m4 $rx $ry 0.8 0.8
    cut v3 $rx $ry
    cut v4 $rx $ry
    set LINKS [lmap l $LINKS {expr {[lindex $l 5] eq "ring" && [lindex $l 1] == [r5 $rx] ? [lreplace $l 5 5 $ry] : $l}}]
}

draw_wiring
paint_all

# port labels on Metal4, clear of the vias
foreach net $PORTS {
    set done 0
    foreach c [concat sw $COLUMNS] {
        foreach r $STACKS($c) {
            if {!$done && [info exists TRACK($r,$net)]} {
                lassign $TRACK($r,$net) k a b
                set x [r5 [expr {$a - 0.17}]]
                set y [r5 [track_y $r $net]]
                box $x $y $x $y
                label $net c metal4
                set done 1
            }
        }
    }
    if {!$done} { error "port $net has no track" }
}

foreach r [lsort [array names COL]] { puts "MDAC1 channel $r: $NTRK($r) tracks, row $ROW($r,x0) .. $ROW($r,x1)" }
select top cell
puts "MDAC1 size [box size]"
file mkdir [file dirname $out]
gds write $out
puts "MDAC1 wrote $out"
quit -noprompt
