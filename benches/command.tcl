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

# Writes the bench deck NAME (benches/NAME.sp, or the file DECK) into FOLDER
# as NAME.run.sp, after its title the lines in HEADER, with each of EDITS (a
# line pattern and its replacement) made exactly once, and runs it there
proc command::simulate {project name folder header {edits {}} {deck ""}} {
    if {$deck eq ""} {
        set deck [file join $project benches $name.sp]
    }
    set deck [datafile::read_text $deck]
    set deck [string map [list {$ROOT} $project] $deck]
    foreach {pattern replacement} $edits {
        if {[regsub -all -line $pattern $deck $replacement deck] != 1} {
            datafile::fail "$name.sp holds no single line matching '$pattern'"
        }
    }
    set first [string first \n $deck]
    write_file [file join $folder $name.run.sp] \
        "[string range $deck 0 $first][join $header \n]\n[string range $deck [expr {$first + 1}] end]"

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.run.sp > $name.run.log 2>@1} message]
    cd $here
    if {$status} {
        datafile::fail "ngspice failed in $folder: $message"
    }
    if {[regexp -line {^Error|error:} [datafile::read_text [file join $folder $name.run.log]]]} {
        datafile::fail "ngspice reported an error in $folder/$name.run.log"
    }
}

# Runs the bench deck NAME (or the file DECK) on the cells in CELLS, in the
# run folder, and prints what its measurement script prints, given ARGUMENTS
# before the folder
proc command::run_deck {project name cells {arguments {}} {deck ""}} {
    set dir $::env(SIGNOFF_DIR)
    simulate $project $name $dir [list ".include $::env(SIGNOFF_HEADER)" ".include $cells"] {} $deck
    if {[catch {exec tclsh [file join $project benches measure $name.tcl] {*}$arguments $dir} output]} {
        datafile::fail "$name.tcl: $output"
    }
    puts $output
}
