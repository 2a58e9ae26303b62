# Q1's 1/gm with every QA unit of the bias core as a device of its own
#
# The extraction joins the four single-emitter QA units (collector and base
# on core_base, emitter on vss) into one npn13g2 with nx=4, which then takes
# one mismatch draw instead of four. This bench splits that device again and
# runs the rin deck on the result, with the counted wiring put back.
#
#   tclsh benches/rin_units.tcl             one run, from signoff (command bench)
#   tclsh benches/rin_units.tcl split FILE  prints FILE with QA split

source [file join [file dirname [file normalize [info script]]] wiring.tcl]

set units 4
set project [pwd]

# QA inside ptat_bias, in any number of devices, as single-emitter devices
proc split_units {text} {
    global units
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "ptat_bias"}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        }
        if {$inside && [lrange $words 1 5] eq {core_base core_base vss vss npn13g2}} {
            if {[llength $words] != 7 || ![regexp {^nx=([1-9][0-9]*)$} [lindex $words 6] -> count]} {
                datafile::fail "QA device without a plain emitter count: $line"
            }
            incr found $count
            if {$count == 1} {
                lappend lines $line
                continue
            }
            set name [lindex [regexp -all -inline {\S+} $line] 0]
            for {set k 0} {$k < $count} {incr k} {
                lappend lines "${name}_$k core_base core_base vss vss npn13g2 nx=1"
            }
            continue
        }
        lappend lines $line
    }
    if {$found != $units} {
        datafile::fail "ptat_bias holds $found QA emitters, not $units"
    }
    return [join $lines \n]
}

if {[lindex $argv 0] eq "split"} {
    if {[llength $argv] != 2} {
        datafile::fail "usage: rin_units.tcl split NETLIST"
    }
    puts -nonewline [split_units [datafile::read_text [lindex $argv 1]]]
    exit 0
}

set cells [file join $::env(SIGNOFF_DIR) cells_units.spice]
command::write_file $cells [split_units [datafile::read_text [wired_cells $project]]]
command::run_deck $project rin $cells
