# ------------------------------------------------------------------------------
# run_deck.tcl  one block deck at a locked corner, by hand
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]

set corner_name tt
set path ""
set options ""
set dir ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --corner  { set corner_name [lindex $argv [incr i]] }
        --deck    { set path [file normalize [lindex $argv [incr i]]] }
        --options { set options [lindex $argv [incr i]] }
        --dir     { set dir [file normalize [lindex $argv [incr i]]] }
        default   { error "unknown option [lindex $argv $i]" }
    }
}
if {$path eq "" || ![file readable $path]} {
    error "deck '$path' is missing"
}
set name [file rootname [file tail $path]]
if {$dir eq ""} {
    set tag [expr {$options eq "" ? "" : "_[regsub -all {[^a-z0-9.]+} [string tolower $options] _]"}]
    set dir [file join $root build decks $name $corner_name$tag]
}

set corner [deck::corner [file join $root signoff bripipe.limits.toml] $corner_name]
set header [deck::prepare $corner $dir $options]
set run [file join $dir run.sp]
set channel [open $run w]
puts $channel "* $name at $corner_name"
puts $channel ".include $header"
puts $channel ".include $path"
close $channel

# ------------------------------------------------------------------------------
# run and figures
# ------------------------------------------------------------------------------
# An ngspice error, a deck that reports its own failure, or no figure at all
# fails the run.

set log [file join $dir run.log]
cd $dir
set status [catch {exec ngspice -b $run > $log 2>@1} message]
set channel [open $log r]
set text [read $channel]
close $channel

set figures [regexp -all -inline -line {^[a-z0-9_]+ = \S+$} $text]
set bad [regexp -all -inline -line {^(?:\s*(?:[Ee]rror|ERROR)\M.*|.*(?:aborted|[Tt]imestep too small|no figures printed).*)$} $text]
foreach line $figures {
    puts $line
}
if {$status || [llength $bad] || ![llength $figures]} {
    puts stderr "$name at $corner_name failed: [lrange $bad 0 4]; see $log"
    exit 1
}
if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
    puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]
}
