# ------------------------------------------------------------------------------
# plots.tcl  the datasheet's curves from recorded runs
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts plot.tcl]

# static.codes of a static run, tone.codes of a model run and settle.txt of
# an mdac1_settle run
if {[llength $argv] != 3} {
    error "usage: plots.tcl STATIC_CODES TONE_CODES SETTLE_DATA"
}
lassign $argv static_codes tone_codes settle_data
set doc [file join $root doc]

# ------------------------------------------------------------------------------
# static transfer
# ------------------------------------------------------------------------------
# Columns: input (mV), ideal, raw, clean, ripple and model codes.

lassign [measure::read_columns $static_codes {0 1 2 3 5}] inputs ideal raw clean model
set errors {}
foreach name {raw clean model} {
    set values {}
    foreach code [set $name] reference $ideal {
        lappend values [expr {$code - $reference}]
    }
    lappend errors $values
}
lassign $errors raw_error clean_error model_error
plot::lines [file join $doc static_transfer.png] \
    "Static codes less the ideal code, 16 DC inputs" "input (mV)" "code error (LSB)" \
    [list [list "raw, reset coefficients" $inputs $raw_error points] \
          [list "loaded coefficients" $inputs $clean_error] \
          [list "model, same coefficients" $inputs $model_error points]] \
    {-500 500 -2 2}

# ------------------------------------------------------------------------------
# model spectrum
# ------------------------------------------------------------------------------

set codes [measure::read_codes $tone_codes]
set power [plot::spectrum_db $codes 127.5]
set freqs {}
for {set k 0} {$k < [llength $power]} {incr k} {
    lappend freqs [expr {20.0 * $k / [llength $codes]}]
}
plot::lines [file join $doc model_spectrum.png] \
    [format "Model spectrum after calibration, %d points, SNDR %.1f dB" \
        [llength $codes] [measure::sndr_db $codes 2039]] \
    "frequency (MHz)" "dBFS" [list [list "codes" $freqs $power]] {0 10 -120 0}

# ------------------------------------------------------------------------------
# stage-1 settling
# ------------------------------------------------------------------------------

lassign [measure::read_columns $settle_data {0 3 5}] times residue input
set nanoseconds [lmap t $times {expr {1e9 * $t}}]
plot::lines [file join $doc settling.png] \
    "Stage-1 residue and input, mdac1_settle" "time (ns)" "V (differential)" \
    [list [list "residue" $nanoseconds $residue] [list "input" $nanoseconds $input]] \
    {0 980 -0.6 0.6}
