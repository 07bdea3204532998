# ------------------------------------------------------------------------------
# deck.tcl  corners, model headers and netlist pieces for hand-run decks
# ------------------------------------------------------------------------------

namespace eval deck {
    namespace export corner prepare extract_cells
}

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------
# Reads one [[corner]] table of a limits file. Returns process, vdd, temp, cap,
# res and every entry of params. A missing key or corner fails.

proc deck::corner {path name} {
    if {![file readable $path]} {
        error "limits file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        lappend starts [lindex $block 1]
    }
    if {![info exists starts]} {
        error "$path: no corner tables"
    }
    foreach start $starts {
        set body [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(?:\n\s*\[|$)} $body -> body
        if {![regexp -line {^\s*name\s*=\s*"([^"]*)"} $body -> found] || $found ne $name} {
            continue
        }
        set result [dict create name $name]
        foreach key {process vdd temp} {
            if {![regexp -line "^\\s*$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $body -> value]} {
                error "$path: corner $name has no $key"
            }
            dict set result $key $value
        }
        foreach key {cap res} {
            if {[regexp -line "^\\s*$key\\s*=\\s*\"(\[^\"\]+)\"" $body -> value]} {
                dict set result $key $value
            } else {
                dict set result $key typ
            }
        }
        if {[regexp -line {^\s*params\s*=\s*\{([^\}]*)\}} $body -> params]} {
            foreach pair [split $params ,] {
                if {![regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> key value]} {
                    error "$path: corner $name has a parameter '[string trim $pair]' that cannot be read"
                }
                dict set result $key $value
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $result $key]]} {
                error "$path: corner $name has $key '[dict get $result $key]'"
            }
        }
        return $result
    }
    error "$path: no corner named $name"
}

# Model header and .spiceinit of a corner in a run folder, for decks that are
# run by hand rather than under signoff. Returns the header's path.

proc deck::prepare {corner dir {options ""}} {
    file mkdir $dir
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel "* corner [dict get $corner name], written by deck.tcl"
    puts $channel ".lib $models/cornerMOSlv.lib mos_[dict get $corner process]"
    puts $channel ".lib $models/cornerCAP.lib cap_[dict get $corner cap]"
    puts $channel ".lib $models/cornerRES.lib res_[dict get $corner res]"
    puts $channel ".option seed=1 method=gear reltol=1e-4"
    if {$options ne ""} {
        puts $channel ".option $options"
    }
    puts $channel ".temp [dict get $corner temp]"
    foreach key {vdd vddc vref} {
        if {![dict exists $corner $key]} {
            error "corner [dict get $corner name] has no $key"
        }
        puts $channel ".param $key=[dict get $corner $key]"
    }
    close $channel

    set init [file join $dir .spiceinit]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $init
    set channel [open $init a]
    puts $channel "set num_threads=1"
    close $channel
    set ::env(PDK) ihp-sg13g2
    set ::env(SPICE_USERINIT_DIR) $dir
    return $header
}

# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------
# Lines of one subcircuit whose instance names are listed, with their
# continuation lines. Every listed name must be found exactly once.

proc deck::extract_cells {path subckt names} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set inside 0
    set keep 0
    set kept {}
    set seen [dict create]
    foreach line $lines {
        set word [string tolower [lindex [regexp -inline {^\S+} $line] 0]]
        if {$word eq ".subckt" && [string tolower [lindex $line 1]] eq [string tolower $subckt]} {
            set inside 1
            continue
        }
        if {!$inside} { continue }
        if {$word eq ".ends"} { break }
        if {[string index $line 0] eq "+"} {
            if {$keep} { lappend kept $line }
            continue
        }
        set keep [expr {$word ne "" && $word in [string tolower $names]}]
        if {$keep} {
            lappend kept $line
            dict incr seen $word
        }
    }
    if {!$inside} {
        error "$path: no subcircuit $subckt"
    }
    foreach name $names {
        set name [string tolower $name]
        if {![dict exists $seen $name]} {
            error "$path: no instance $name in $subckt"
        }
        if {[dict get $seen $name] > 1} {
            error "$path: instance $name appears [dict get $seen $name] times in $subckt"
        }
    }
    return $kept
}
