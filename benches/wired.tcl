# A bench deck on signoff's extracted netlist with the counted wiring put back
#
#   tclsh benches/wired.tcl DECK [ARGUMENT ...]            one run, from signoff (command bench);
#                                                         the arguments go to the deck's measurement
#   tclsh benches/wired.tcl FILE.sp [ARGUMENT ...]         the same for a block's own deck,
#                                                         build/benches/BENCH_BLOCK.sp
#   tclsh benches/wired.tcl wire NETLIST PATHS TEMP CORNER prints NETLIST wired
#   tclsh benches/wired.tcl corner HEADER                  prints the header's resistance corner

source [file join [file dirname [file normalize [info script]]] wiring.tcl]

set project [pwd]
set mode [lindex $argv 0]
if {$mode eq "wire"} {
    if {[llength $argv] != 5} {
        datafile::fail "usage: wired.tcl wire NETLIST PATHS TEMP CORNER"
    }
    lassign [lrange $argv 1 end] netlist paths temp corner
    datafile::check_number $temp TEMP
    if {![dict exists $corner_factors $corner]} {
        datafile::fail "unknown resistance corner $corner"
    }
    puts [wire [datafile::read_text $netlist] [read_paths $paths] $temp $corner]
    exit 0
}
if {$mode eq "corner"} {
    if {[llength $argv] != 2} {
        datafile::fail "usage: wired.tcl corner HEADER"
    }
    puts [res_corner [datafile::read_text [lindex $argv 1]]]
    exit 0
}
set deck ""
if {[file extension $mode] eq ".sp"} {
    set deck $mode
    set mode [lindex [split [file rootname [file tail $deck]] _] 0]
}
if {$mode eq "" || ![file isfile [file join $project benches $mode.sp]]} {
    datafile::fail "usage: wired.tcl DECK|FILE.sp \[ARGUMENT ...\], with benches/DECK.sp"
}

command::run_deck $project $mode [wired_cells $project] [lrange $argv 1 end] $deck
