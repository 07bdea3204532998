# ------------------------------------------------------------------------------
# mdac1_loop_post.tcl  phase margins from the mdac1_loop data files
# ------------------------------------------------------------------------------

source [file join [pwd] scripts measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "mdac1_loop_post: SIGNOFF_DIR is not set"
    exit 1
}

proc loop_figures {path} {
    lassign [measure::read_columns $path {0 1 2}] freqs real imag
    set margin [measure::phase_margin $freqs $real $imag]
    set unity [measure::unity_frequency $freqs $real $imag]
    set dc [expr {20.0 * log10(hypot([lindex $real 0], [lindex $imag 0]))}]
    return [list $margin [expr {$unity / 1e6}] $dc]
}

if {[catch {
    lassign [loop_figures [file join $env(SIGNOFF_DIR) loop_diff.txt]] margin unity dc
    lassign [loop_figures [file join $env(SIGNOFF_DIR) loop_cm.txt]] cm_margin cm_unity cm_dc
} message]} {
    puts stderr "mdac1_loop_post: $message"
    exit 1
}

puts [format "phase_margin_deg = %.2f" $margin]
puts [format "unity_gain_mhz = %.1f" $unity]
puts [format "dc_loop_gain_db = %.2f" $dc]
puts [format "cm_phase_margin_deg = %.2f" $cm_margin]
puts [format "cm_unity_gain_mhz = %.1f" $cm_unity]
puts [format "cm_dc_loop_gain_db = %.2f" $cm_dc]
