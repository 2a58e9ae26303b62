# Shared steps of the command benches: a deck on signoff's cells, run and measured

namespace eval command {}
source [file join [file dirname [file normalize [info script]]] measure datafile.tcl]

proc command::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc command::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            datafile::fail "$name is not set"
        }
    }
}

# Runs the bench deck NAME on the cells in CELLS, in the run folder, and
# prints what its measurement script prints
proc command::run_deck {project name cells} {
    set dir $::env(SIGNOFF_DIR)
    set deck [datafile::read_text [file join $project benches $name.sp]]
    set deck [string map [list {$ROOT} $project] $deck]
    set first [string first \n $deck]
    set header ".include $::env(SIGNOFF_HEADER)\n.include $cells\n"
    write_file [file join $dir $name.run.sp] \
        "[string range $deck 0 $first]$header[string range $deck [expr {$first + 1}] end]"

    cd $dir
    if {[catch {exec ngspice -b $name.run.sp > $name.run.log 2>@1} message]} {
        datafile::fail "ngspice failed in $dir: $message"
    }
    if {[regexp -line {^Error|error:} [datafile::read_text $name.run.log]]} {
        datafile::fail "ngspice reported an error in $dir/$name.run.log"
    }
    cd $project
    if {[catch {exec tclsh [file join benches measure $name.tcl] $dir} output]} {
        datafile::fail "$name.tcl: $output"
    }
    puts $output
}
