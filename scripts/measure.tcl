# ------------------------------------------------------------------------------
# measure.tcl  figures computed from simulation data
# ------------------------------------------------------------------------------

namespace eval measure {
    namespace export endpoint_error gain_error_pct phase_margin settle_error window_mean supply_power_mw sndr_db
}

# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------

proc measure::numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "$what: needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "$what: '$value' is not a number"
        }
    }
    return $values
}

proc measure::same_length {what args} {
    set length [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $length} {
            error "$what: lists of unequal length"
        }
    }
}

# ------------------------------------------------------------------------------
# endpoint fit
# ------------------------------------------------------------------------------
# Codes are compared with the straight line through the first and last points,
# so offset and gain drop out. Returns the largest error, in codes.

proc measure::endpoint_error {ideal codes} {
    numbers "endpoint fit, ideal" $ideal 3
    numbers "endpoint fit, codes" $codes 3
    same_length "endpoint fit" $ideal $codes

    set x0 [lindex $ideal 0]
    set x1 [lindex $ideal end]
    set y0 [lindex $codes 0]
    set y1 [lindex $codes end]
    if {$x1 == $x0} {
        error "endpoint fit: first and last inputs are equal"
    }
    set slope [expr {double($y1 - $y0) / ($x1 - $x0)}]

    set worst 0.0
    foreach x $ideal y $codes {
        set error [expr {abs($y - ($y0 + ($x - $x0) * $slope))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# The span between the first and last codes against the span of the ideal
# codes, in percent, so a converter that spans too little reads negative.

proc measure::gain_error_pct {ideal codes} {
    numbers "gain error, ideal" $ideal 2
    numbers "gain error, codes" $codes 2
    same_length "gain error" $ideal $codes

    set span [expr {double([lindex $ideal end] - [lindex $ideal 0])}]
    if {$span == 0} {
        error "gain error: first and last inputs are equal"
    }
    expr {100.0 * (([lindex $codes end] - [lindex $codes 0]) / $span - 1.0)}
}

# ------------------------------------------------------------------------------
# SNDR of a coherent tone
# ------------------------------------------------------------------------------
# The record holds a whole number of cycles, bin, of a sine. Its amplitude and
# phase are the record's projections on the cosine and sine of that bin, and
# its mean is taken out, so every other part of the record (noise, harmonics,
# spurs) counts as error. Returns 10 log10 of signal over error power.

proc measure::sndr_db {codes bin} {
    numbers "SNDR, codes" $codes 16
    set points [llength $codes]
    if {![string is integer -strict $bin] || $bin <= 0 || 2 * $bin >= $points} {
        error "SNDR: bin '$bin' is not between 0 and half of $points points"
    }

    set pi [expr {acos(-1.0)}]
    set mean 0.0
    foreach code $codes { set mean [expr {$mean + $code}] }
    set mean [expr {$mean / $points}]

    set in_phase 0.0
    set quadrature 0.0
    set n 0
    foreach code $codes {
        set angle [expr {2.0 * $pi * $bin * $n / $points}]
        set in_phase [expr {$in_phase + ($code - $mean) * cos($angle)}]
        set quadrature [expr {$quadrature + ($code - $mean) * sin($angle)}]
        incr n
    }
    set in_phase [expr {2.0 * $in_phase / $points}]
    set quadrature [expr {2.0 * $quadrature / $points}]

    set error 0.0
    set n 0
    foreach code $codes {
        set angle [expr {2.0 * $pi * $bin * $n / $points}]
        set fit [expr {$mean + $in_phase * cos($angle) + $quadrature * sin($angle)}]
        set error [expr {$error + ($code - $fit) ** 2}]
        incr n
    }
    set signal [expr {0.5 * ($in_phase ** 2 + $quadrature ** 2)}]
    set error [expr {$error / $points}]
    if {$signal == 0} {
        error "SNDR: the record holds no tone at bin $bin"
    }
    if {$error == 0} {
        error "SNDR: the record has no error at all, so the SNDR is unbounded"
    }
    expr {10.0 * log10($signal / $error)}
}

# One code a line, as the model writes them. A line that is not a code from 0
# to 255 stops the read.

proc measure::read_codes {path} {
    if {![file readable $path]} {
        error "code file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set codes {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {![string is integer -strict $line] || $line < 0 || $line > 255} {
            error "$path: '$line' is not a code"
        }
        lappend codes $line
    }
    if {![llength $codes]} {
        error "code file $path holds no code"
    }
    return $codes
}

# ------------------------------------------------------------------------------
# phase margin
# ------------------------------------------------------------------------------
# The loop gain is real at DC, so its phase there is the multiple of 180 degrees
# nearest the phase at the lowest frequency, whatever the probe's sign convention.
# The sweep must start well below the first pole. The phase is unwrapped along
# the sweep, and the unity-gain point is interpolated in log frequency.

proc measure::phase_margin {freqs real imag} {
    numbers "phase margin, frequency" $freqs 2
    numbers "phase margin, real part" $real 2
    numbers "phase margin, imaginary part" $imag 2
    same_length "phase margin" $freqs $real $imag

    set pi [expr {acos(-1)}]
    set previous ""
    set phases {}
    set magnitudes {}
    foreach f $freqs re $real im $imag {
        if {$f <= 0 || ($previous ne "" && $f <= $previous)} {
            error "phase margin: frequencies must be positive and rising"
        }
        set previous $f
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "phase margin: loop gain is zero at $f Hz"
        }
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {[llength $phases]} {
            set last [lindex $phases end]
            while {$phase - $last > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $last < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        lappend magnitudes $magnitude
    }

    if {[lindex $magnitudes 0] <= 1.0} {
        error "phase margin: loop gain is below unity at the lowest frequency"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set crossing [expr {$p0 + $share * ($p1 - $p0)}]
            set first [lindex $phases 0]
            set reference [expr {180.0 * round($first / 180.0)}]
            if {abs($first - $reference) > 45.0} {
                error "phase margin: the sweep starts [format %.0f [expr {abs($first - $reference)}]] degrees from a real loop gain; start it lower"
            }
            set lag [expr {$reference - $crossing}]
            return [expr {180.0 - $lag}]
        }
    }
    error "phase margin: the loop gain never falls to unity in the sweep"
}

proc measure::unity_frequency {freqs real imag} {
    numbers "unity frequency, frequency" $freqs 2
    same_length "unity frequency" $freqs $real $imag
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set m0 [expr {hypot([lindex $real [expr {$i - 1}]], [lindex $imag [expr {$i - 1}]])}]
        set m1 [expr {hypot([lindex $real $i], [lindex $imag $i])}]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set f0 [lindex $freqs [expr {$i - 1}]]
            set f1 [lindex $freqs $i]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
    }
    error "unity frequency: the loop gain never falls to unity in the sweep"
}

# ------------------------------------------------------------------------------
# settling error
# ------------------------------------------------------------------------------
# Error of a sampled value against the final value, in percent of the final value.

proc measure::settle_error {value final} {
    numbers "settling error, value" [list $value]
    numbers "settling error, final value" [list $final]
    if {abs($final) < 1e-6} {
        error "settling error: final value $final is too close to zero to scale by"
    }
    return [expr {100.0 * abs($value - $final) / abs($final)}]
}

# ------------------------------------------------------------------------------
# averages and power
# ------------------------------------------------------------------------------
# Trapezoidal mean of a sampled waveform between two times. The transient's own
# time points are uneven, so a plain mean of the samples would be wrong.

proc measure::value_at {times values t} {
    set count [llength $times]
    if {$t <= [lindex $times 0]} { return [lindex $values 0] }
    if {$t >= [lindex $times end]} { return [lindex $values end] }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($t - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
}

proc measure::window_mean {times values from to} {
    numbers "window mean, time" $times 2
    numbers "window mean, values" $values 2
    same_length "window mean" $times $values
    if {$to <= $from} {
        error "window mean: window ends before it starts"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window mean: window $from to $to lies outside the data"
    }

    set area 0.0
    set t0 $from
    set v0 [value_at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} { continue }
        if {$t >= $to} { break }
        set area [expr {$area + 0.5 * ($v + $v0) * ($t - $t0)}]
        set t0 $t
        set v0 $v
    }
    set v1 [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($v1 + $v0) * ($to - $t0)}]
    return [expr {$area / ($to - $from)}]
}

# Power delivered by a supply, in mW. ngspice gives a source's current as
# flowing into its positive node, so a supply that delivers shows a negative one.

proc measure::supply_power_mw {times currents volts from to} {
    numbers "supply power, volts" [list $volts]
    set mean [window_mean $times $currents $from $to]
    set power [expr {-1000.0 * $volts * $mean}]
    if {$power < 0} {
        error "supply power: the supply absorbs power ($power mW); check the current's sign"
    }
    return $power
}

# ------------------------------------------------------------------------------
# data files
# ------------------------------------------------------------------------------
# ngspice's wrdata writes a scale column before every vector. Returns the columns
# asked for, each a list; a line that is not all numbers stops the read.

proc measure::read_columns {path columns} {
    if {![file readable $path]} {
        error "data file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    foreach column $columns { set found($column) {} }
    set rows 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} { continue }
        numbers "$path" $words
        foreach column $columns {
            if {$column >= [llength $words]} {
                error "$path: line '[string trim $line]' has no column $column"
            }
            lappend found($column) [lindex $words $column]
        }
        incr rows
    }
    if {$rows == 0} {
        error "data file $path holds no data"
    }
    set result {}
    foreach column $columns { lappend result $found($column) }
    return $result
}
