# ------------------------------------------------------------------------------
# plot.tcl  small line plots for the datasheet, through ImageMagick
# ------------------------------------------------------------------------------

namespace eval plot {
    variable font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
    variable colours {#1f4e9c #c0392b #2e8b57 #8e44ad}
}

# Rounded tick values over a range, about five of them.
proc plot::ticks {low high} {
    set span [expr {double($high - $low)}]
    if {$span <= 0} {
        error "plot: empty range $low to $high"
    }
    set raw [expr {$span / 5.0}]
    set magnitude [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= 0.9 * $raw} { break }
    }
    set ticks {}
    for {set t [expr {ceil($low / $step) * $step}]} {$t <= $high + 1e-9 * $span} {set t [expr {$t + $step}]} {
        lappend ticks [expr {abs($t) < 1e-12 * $span ? 0.0 : $t}]
    }
    return $ticks
}

# series: a list of {label xs ys ?style?}, style "line" or "points".
# range: {xlow xhigh ylow yhigh}, or empty for the data's own.
proc plot::lines {path title xlabel ylabel series {range ""}} {
    variable font
    variable colours
    set width 640
    set height 400
    set left 70
    set right 20
    set top 46
    set bottom 50

    if {$range eq ""} {
        set xs {}
        set ys {}
        foreach s $series {
            lappend xs {*}[lindex $s 1]
            lappend ys {*}[lindex $s 2]
        }
        set range [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] \
            [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    lassign $range x0 x1 y0 y1
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    set px [list apply {{x x0 x1 left w} {expr {$left + ($x - $x0) / double($x1 - $x0) * $w}}}]
    set py [list apply {{y y0 y1 top h} {expr {$top + ($y1 - $y) / double($y1 - $y0) * $h}}}]

    set mvg {}
    lappend mvg "font '$font'" "font-size 12" "stroke-width 1"
    lappend mvg "fill none" "stroke #999999"
    lappend mvg "rectangle $left,$top [expr {$left + $plot_w}],[expr {$top + $plot_h}]"
    foreach t [ticks $x0 $x1] {
        set x [{*}$px $t $x0 $x1 $left $plot_w]
        lappend mvg "stroke #dddddd" "line $x,$top $x,[expr {$top + $plot_h}]"
        lappend mvg "stroke none" "fill black" \
            [format "text %.1f,%d '%s'" [expr {$x - 12}] [expr {$top + $plot_h + 16}] [format %g $t]] "fill none"
    }
    foreach t [ticks $y0 $y1] {
        set y [{*}$py $t $y0 $y1 $top $plot_h]
        lappend mvg "stroke #dddddd" "line $left,$y [expr {$left + $plot_w}],$y"
        lappend mvg "stroke none" "fill black" \
            [format "text %d,%.1f '%s'" 8 [expr {$y + 4}] [format %g $t]] "fill none"
    }
    lappend mvg "stroke none" "fill black" "font-size 14" \
        [format "text %d,%d '%s'" $left 18 $title] "font-size 12" \
        [format "text %d,%d '%s'" [expr {$left + $plot_w / 2 - 60}] [expr {$height - 12}] $xlabel] \
        [format "text %d,%d '%s'" 8 [expr {$top - 6}] $ylabel]

    set index 0
    foreach s $series {
        lassign $s label xs ys style
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        # A point within half a pixel of the last one kept adds nothing.
        set points {}
        set last_x -1e9
        set last_y -1e9
        foreach x $xs y $ys {
            if {$x < $x0 || $x > $x1} { continue }
            set y [expr {min($y1, max($y0, $y))}]
            set u [{*}$px $x $x0 $x1 $left $plot_w]
            set v [{*}$py $y $y0 $y1 $top $plot_h]
            if {abs($u - $last_x) < 0.5 && abs($v - $last_y) < 0.5} { continue }
            lappend points [format "%.1f,%.1f" $u $v]
            set last_x $u
            set last_y $v
        }
        if {$style eq "points"} {
            lappend mvg "stroke none" "fill $colour"
            foreach point $points {
                lassign [split $point ,] x y
                lappend mvg [format "circle %s %.1f,%.1f" $point [expr {$x + 2.5}] $y]
            }
        } else {
            lappend mvg "fill none" "stroke $colour" "stroke-width 1.2" "polyline [join $points { }]" "stroke-width 1"
        }
        set ly [expr {$top + 16 + 16 * $index}]
        set lx [expr {$left + $plot_w - 170}]
        lappend mvg "stroke none" "fill $colour" "rectangle $lx,[expr {$ly - 8}] [expr {$lx + 14}],[expr {$ly - 2}]"
        lappend mvg "fill black" [format "text %d,%d '%s'" [expr {$lx + 20}] $ly $label] "fill none"
        incr index
    }

    exec magick -size ${width}x$height xc:white -draw [join $mvg "\n"] -depth 8 \
        -define png:compression-level=9 $path
    return $path
}

# ------------------------------------------------------------------------------
# spectrum
# ------------------------------------------------------------------------------
# Power spectrum in dB of full scale of a record whose length is a power of
# two, from an iterative radix-2 FFT. A full-scale sine of peak amplitude
# full_scale reads 0 dB in its bin.

proc plot::spectrum_db {values full_scale} {
    set n [llength $values]
    if {$n < 2 || ($n & ($n - 1))} {
        error "spectrum: $n points is not a power of two"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set bits [expr {int(round(log($n) / log(2)))}]
    for {set i 0} {$i < $n} {incr i} {
        set j 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} { set j [expr {$j | (1 << ($bits - 1 - $b))}] }
        }
        set re($j) [expr {[lindex $values $i] - $mean}]
        set im($j) 0.0
    }
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $n} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos(-2.0 * $pi * $k / $size)}]
            set wi [expr {sin(-2.0 * $pi * $k / $size)}]
            for {set s $k} {$s < $n} {incr s $size} {
                set t [expr {$s + $half}]
                set xr [expr {$wr * $re($t) - $wi * $im($t)}]
                set xi [expr {$wr * $im($t) + $wi * $re($t)}]
                set re($t) [expr {$re($s) - $xr}]
                set im($t) [expr {$im($s) - $xi}]
                set re($s) [expr {$re($s) + $xr}]
                set im($s) [expr {$im($s) + $xi}]
            }
        }
    }
    set result {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set amplitude [expr {2.0 * hypot($re($k), $im($k)) / $n / $full_scale}]
        lappend result [expr {20.0 * log10(max($amplitude, 1e-9))}]
    }
    return $result
}
