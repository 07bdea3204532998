# ------------------------------------------------------------------------------
# model_yield.tcl  calibrated codes and SNDR over mismatch draws
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches converter.tcl]

namespace eval yield {
    variable draws   200
    variable samples 8
    variable points  4096
    variable bin     2039
    variable names   {gain step_lo step_hi offset threshold_lo threshold_hi}
}

# ------------------------------------------------------------------------------
# parameter files
# ------------------------------------------------------------------------------

# A dict of stage k to its seven values, and flash to its four.
proc yield::read_parameters {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} { continue }
        switch -- [lindex $words 0] {
            stage {
                if {[llength $words] != 9} { error "$path: cannot read '$line'" }
                dict set parameters [lindex $words 1] [lrange $words 2 end]
            }
            flash {
                if {[llength $words] != 5} { error "$path: cannot read '$line'" }
                dict set parameters flash [lrange $words 1 end]
            }
            default { error "$path: cannot read '$line'" }
        }
    }
    foreach key {1 2 3 4 5 6 flash} {
        if {![dict exists $parameters $key]} { error "$path: no line for $key" }
    }
    return $parameters
}

proc yield::write_parameters {parameters path comment} {
    set channel [open $path w]
    puts $channel "# $comment"
    foreach stage {1 2 3 4 5 6} {
        puts $channel "stage $stage [dict get $parameters $stage]"
    }
    puts $channel "flash [dict get $parameters flash]"
    close $channel
}

# ------------------------------------------------------------------------------
# spreads from block runs with mismatch
# ------------------------------------------------------------------------------
# The block runs at tt with the kit's mismatch models, one seed each. Each run
# of blocks.tcl takes two cores. Returns a dict of seed to parameters.

proc yield::block_runs {dir} {
    variable samples
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set results [dict create]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set folder [file join $dir sample_$seed]
        file mkdir $folder
        set header [file join $folder mismatch.spice]
        set channel [open $header w]
        puts $channel "* tt, mismatch seed $seed, written by model_yield.tcl"
        puts $channel ".lib $models/cornerMOSlv.lib mos_tt_mismatch"
        puts $channel ".lib $models/cornerCAP.lib cap_typ_mismatch"
        puts $channel ".option seed=$seed method=gear reltol=1e-4"
        puts $channel ".temp 27"
        puts $channel ".param vdd=1.2"
        puts $channel ".param vddc=1.2"
        puts $channel ".param vref=0.5"
        close $channel
        if {[catch {
            exec tclsh [file join $::root benches blocks.tcl] --corner tt --dir $folder --header $header
        } message]} {
            error "block runs of mismatch seed $seed failed: $message"
        }
        dict set results $seed [read_parameters [file join $folder parameters.txt]]
    }
    return $results
}

# Mean and standard deviation of every value over the samples.
proc yield::spreads {results} {
    set seeds [dict keys $results]
    set first [dict get $results [lindex $seeds 0]]
    set mean [dict create]
    set sigma [dict create]
    dict for {key values} $first {
        set means {}
        set sigmas {}
        for {set i 0} {$i < [llength $values]} {incr i} {
            set sum 0.0
            foreach seed $seeds { set sum [expr {$sum + [lindex [dict get $results $seed $key] $i]}] }
            set m [expr {$sum / [llength $seeds]}]
            set square 0.0
            foreach seed $seeds {
                set square [expr {$square + ([lindex [dict get $results $seed $key] $i] - $m) ** 2}]
            }
            lappend means $m
            lappend sigmas [expr {sqrt($square / ([llength $seeds] - 1))}]
        }
        dict set mean $key $means
        dict set sigma $key $sigmas
    }
    list $mean $sigma
}

# ------------------------------------------------------------------------------
# draws
# ------------------------------------------------------------------------------
# Each draw takes the nominal parameters and adds an independent Gaussian of
# each value's spread to the gain, steps, offset and thresholds, keeping the
# nominal noise. Stages 5 and 6 get draws of their own with stage 4's spreads.

proc yield::gaussian {} {
    set u [expr {max(rand(), 1e-12)}]
    set v [expr {rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}
}

proc yield::draw {nominal sigma} {
    set drawn [dict create]
    foreach stage {1 2 3 4 5 6} {
        set spread [dict get $sigma [expr {min($stage, 4)}]]
        set values {}
        foreach value [dict get $nominal $stage] s $spread index {0 1 2 3 4 5 6} {
            if {$index < 6} {
                set value [expr {$value + $s * [gaussian]}]
            }
            lappend values [format %.6f $value]
        }
        dict set drawn $stage $values
    }
    set values {}
    foreach value [dict get $nominal flash] s [dict get $sigma flash] index {0 1 2 3} {
        if {$index < 3} {
            set value [expr {$value + $s * [gaussian]}]
        }
        lappend values [format %.6f $value]
    }
    dict set drawn flash $values
    return $drawn
}

proc yield::percentile {values fraction} {
    set sorted [lsort -real $values]
    lindex $sorted [expr {int(round($fraction * ([llength $sorted] - 1)))}]
}

proc yield::main {} {
    variable draws
    variable points
    variable bin
    set dir [file join $::root build yield]
    file mkdir $dir

    # nominal block runs, then the mismatch samples
    set nominal_dir [file join $dir nominal]
    exec tclsh [file join $::root benches blocks.tcl] --corner tt --dir $nominal_dir >@stdout 2>@1
    set nominal [read_parameters [file join $nominal_dir parameters.txt]]
    set results [block_runs $dir]
    lassign [spreads $results] mean sigma
    puts "spreads from [dict size $results] mismatch samples (rms, units of vref):"
    dict for {key values} $sigma {
        puts [format "  %-6s %s" $key [lmap value $values {format %.5f $value}]]
    }

    set options [dict create dir $dir]
    set levels {}
    foreach code $converter::ideal {
        lappend levels [format %.9f [expr {[converter::centre $code 0.5] / 0.5}]]
    }
    set channel [open [file join $dir levels.txt] w]
    puts $channel [join $levels "\n"]
    close $channel

    expr {srand(20261220)}
    set csv [open [file join $dir draws.csv] w]
    puts $csv "draw,sndr_db,cal_error_lsb"
    set sndrs {}
    set errors {}
    for {set d 1} {$d <= $draws} {incr d} {
        set path [file join $dir draw.parameters]
        write_parameters [draw $nominal $sigma] $path "mismatch draw $d, written by model_yield.tcl"
        set ::env(SIGNOFF_SEED) $d
        set tone [converter::model_codes $options tone $path +calibrate +tone=$points +bin=$bin]
        set codes [converter::model_codes $options levels $path +calibrate +levels=[file join $dir levels.txt]]
        set sndr [measure::sndr_db $tone $bin]
        set error [measure::endpoint_error $converter::ideal $codes]
        puts $csv [format "%d,%.2f,%.2f" $d $sndr $error]
        lappend sndrs $sndr
        lappend errors $error
    }
    close $csv

    set below 0
    foreach sndr $sndrs { if {$sndr < 46} { incr below } }
    set over 0
    foreach error $errors { if {$error > 1} { incr over } }
    puts [format "draws: %d" $draws]
    puts [format "sndr_db: min %.2f, 1 %% %.2f, median %.2f, max %.2f; %d below 46 dB" \
        [percentile $sndrs 0] [percentile $sndrs 0.01] [percentile $sndrs 0.5] [percentile $sndrs 1] $below]
    puts [format "cal_error_lsb: median %.2f, 99 %% %.2f, max %.2f; %d above 1 LSB" \
        [percentile $errors 0.5] [percentile $errors 0.99] [percentile $errors 1] $over]
}

yield::main
