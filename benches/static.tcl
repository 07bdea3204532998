# ------------------------------------------------------------------------------
# static.tcl  16 DC inputs, clean and under supply ripple
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] converter.tcl]

set options [converter::setup $argv]
set vref [dict get $options vref]
set dir [dict get $options dir]

# ------------------------------------------------------------------------------
# coefficients loaded through the chain
# ------------------------------------------------------------------------------
# Weights and offsets in quarter LSB, within three quarter LSB of their reset
# values as calibration leaves them, and unlike the reset values in every
# stage, so that a chain that failed to load shows in the codes.
set loaded {
    1 {255 258 -3}
    2 {127 129  1}
    3 { 64  63  0}
}

# The clock is held low while the chain shifts in at 200 MHz, the tester rate.
# scan_update rises only once the clock runs: its synchroniser leaves reset
# high, so a level already high at the first lclk edges is no rising edge and
# loads nothing. It stays high for four periods, and the registers load at
# the third rising edge, before the first measured sample's code is formed.
set converter::hold 520e-9
set scan [converter::scan_sources [converter::chain_bits $loaded] 25e-9 5e-9 \
    [converter::time_of 1] [converter::time_of 5]]

# ------------------------------------------------------------------------------
# mismatch samples
# ------------------------------------------------------------------------------
# A mismatch sample is judged on its raw codes alone, so it converts the 16
# inputs once, clean. Ripple, power and the model agreement are rows at the
# four corners, and the block runs of a sample draw a mismatch of their own,
# unlike the whole converter's, so the model would not share its draw.
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]

# ------------------------------------------------------------------------------
# block runs for the model
# ------------------------------------------------------------------------------
# They run beside the transient, in their own process, and write
# parameters.txt. By hand they get a folder of their own, since both processes
# write a header and a .spiceinit there.
if {[info exists ::env(SIGNOFF_HEADER)]} {
    set blocks_dir $dir
    set blocks_args {}
} else {
    set blocks_dir [file join $dir model]
    set blocks_args [list --corner tt --dir $blocks_dir]
}
if {!$sample} {
    set blocks [open |[list tclsh [file join $converter::root benches blocks.tcl] {*}$blocks_args 2>@1] r]
}

# ------------------------------------------------------------------------------
# schedule, in periods
# ------------------------------------------------------------------------------
# Start-up, the 16 centres clean, then the same 16 with ripple switched on two
# periods earlier so that its first edge has passed, then the pipeline latency.
# The common-mode loops start near their settled levels, so a short start-up
# does; a start from a rail is the mdac1_cmfb bench's job.
set clean   6
set rippled 24
set stop   [expr {$rippled + 16 + $converter::latency}]
if {$sample} {
    set stop [expr {$clean + 16 + $converter::latency}]
}

set levels {}
foreach code $converter::ideal {
    lappend levels [converter::centre $code $vref]
}
set schedule [concat [lrepeat $clean [lindex $levels 0]] $levels \
    [lrepeat [expr {$rippled - $clean - 16}] [lindex $levels end]] $levels]
set ripple "dc 0"
if {!$sample} {
    set ripple [converter::pwl_text [converter::ripple_pwl [converter::time_of [expr {$rippled - 2}]] [converter::time_of $stop]]]
}

dict set options stop [converter::time_of $stop]
set body [dict create \
    name        static \
    options     [converter::transient_options] \
    vinp        [converter::pwl_text [converter::input_pwl $schedule 0 1 0.55]] \
    vinn        [converter::pwl_text [converter::input_pwl $schedule 0 -1 0.55]] \
    ripple      $ripple \
    rst_n       "pwl(0 0 15n 0 15.5n {vddc})" \
    cal_start   "dc 0" \
    scan_clk    [dict get $scan scan_clk] \
    scan_en     [dict get $scan scan_en] \
    scan_in     [dict get $scan scan_in] \
    scan_update [dict get $scan scan_update] \
    record      [concat lclk_d [lmap name [converter::bus dec 0 14] {string cat $name _d}]] \
    stop        [converter::time_of $stop] \
    save        "" \
    extra       [converter::initial $options] \
    writes      {}]

# ------------------------------------------------------------------------------
# transistor run
# ------------------------------------------------------------------------------

set title "static: 16 DC inputs, clean and under supply ripple"
if {$sample} {
    set title "static: 16 DC inputs, clean"
}
set deck [converter::deck $options $title $body]
set usage [converter::run $options $deck]

set samples_clean {}
set samples_ripple {}
for {set i 0} {$i < 16} {incr i} {
    lappend samples_clean [expr {$clean + $i}]
    lappend samples_ripple [expr {$rippled + $i}]
}
set codes_clean [converter::codes $options $samples_clean]

# Redundancy correction only: the reset coefficients on the same decisions.
# The logic's own codes must be those that the loaded coefficients give.
set codes_raw {}
foreach bits [converter::decisions $options $samples_clean] code $codes_clean {
    lappend codes_raw [converter::corrected_code $bits]
    set expected [converter::corrected_code $bits $loaded]
    if {$code != $expected} {
        error "code $code where the loaded coefficients give $expected: the chain did not load"
    }
}

if {$sample} {
    puts "codes raw: $codes_raw"
    puts "codes clean: $codes_clean"
    converter::report raw_error_lsb [measure::endpoint_error $converter::ideal $codes_raw]
    converter::report run_minutes [dict get $usage minutes] %.1f
    converter::report cpu_minutes_per_us [converter::cpu_per_us $usage [dict get $options stop]] %.2f
    exit 0
}

set codes_ripple [converter::codes $options $samples_ripple]
set shift 0
foreach a $codes_clean b $codes_ripple {
    set shift [expr {max($shift, abs($a - $b))}]
}

# ------------------------------------------------------------------------------
# model on the same inputs
# ------------------------------------------------------------------------------

set report [read $blocks]
if {[catch {close $blocks} message]} {
    error "block runs failed: $message\n$report"
}
set parameters [file join $blocks_dir parameters.txt]

set channel [open [file join $dir loaded.coefficients] w]
foreach stage {1 2 3} {
    puts $channel "stage $stage [dict get $loaded $stage]"
}
close $channel
set channel [open [file join $dir static.levels] w]
foreach level $levels {
    puts $channel [format %.9f [expr {$level / $vref}]]
}
close $channel
set codes_model [converter::model_codes $options static_model $parameters \
    +coefficients=[file join $dir loaded.coefficients] +levels=[file join $dir static.levels]]

set model_error 0
foreach a $codes_clean b $codes_model {
    set model_error [expr {max($model_error, abs($a - $b))}]
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

# input (mV), ideal, raw, clean, ripple and model codes, for the datasheet
set table {}
foreach code $converter::ideal level $levels r $codes_raw a $codes_clean b $codes_ripple m $codes_model {
    lappend table [format "%10.2f  %6d  %6d  %6d  %7d  %6d" [expr {1000 * $level}] $code $r $a $b $m]
}
set channel [open [file join $dir static.codes] w]
puts $channel [join $table "\n"]
close $channel
if {[dict get $options print]} {
    puts "input (mV)   ideal     raw   clean   ripple   model"
    puts [join $table "\n"]
}
puts "codes raw: $codes_raw"
puts "codes clean: $codes_clean"
puts "codes ripple: $codes_ripple"
puts "codes model: $codes_model"
converter::report raw_error_lsb [measure::endpoint_error $converter::ideal $codes_raw]
converter::report ripple_shift_lsb $shift %.0f
converter::report model_error_lsb $model_error %.0f
converter::report power_mw [converter::power $options $clean [expr {$clean + 16}]]
converter::report run_minutes [dict get $usage minutes] %.1f
converter::report cpu_minutes_per_us [converter::cpu_per_us $usage [dict get $options stop]] %.2f
