# The Verilog-A model fitted to the transistors at the corner, and run
#
# The transistors, with the counted wiring put back, give the input and output impedance, the gain and the
# noise in band (model_ac) and a short in-band two-tone run with 100 MHz
# spacing. The model then runs the same small-signal deck, for its agreement,
# and the two-tone deck with the specification's 10 MHz spacing.

source [file join [file dirname [file normalize [info script]]] wiring.tcl]

set project [pwd]
set osdi [file join $project build model huallo_lna.osdi]

# Levels of the two-tone runs, and the timing of each spacing
set tone_dbm -54
# Two levels each, the second from step1 to step2, with 30 ns after the
# step because Q1's base feed settles in about 6 ns (2 kohm, 3 pF)
set short {spacing 100e6 step1 60e-9 step2 110e-9 stop 110e-9}
set full {spacing 10e6 step1 0.3e-6 step2 0.54e-6 stop 0.54e-6}

proc tone_edits {timing level probes} {
    set edits {}
    foreach {name value} [concat $timing [list tone_dbm $level probes $probes]] {
        lappend edits "^\\.param $name = .*\$" ".param $name = $value"
    }
    return $edits
}

proc measure {script folder args} {
    global project
    if {[catch {exec tclsh [file join $project benches measure $script.tcl] {*}$args $folder} output]} {
        datafile::fail "$script.tcl: $output"
    }
    return $output
}

# IIP3 of a two-tone run in FOLDER with TIMING, as a dict of its figures
proc pick {folder timing level} {
    dict with timing {}
    set output [measure twotone_pick $folder --tones [expr {5.5e9 - $spacing / 2.0}] \
        [expr {5.5e9 + $spacing / 2.0}] --times $step1 $step2 $stop --level $level]
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            datafile::fail "twotone_pick.tcl printed an unexpected line: $line"
        }
        dict set figures $name $value
    }
    foreach name {iip3_dbm tone_dbm im3_slope} {
        if {![dict exists $figures $name]} {
            datafile::fail "twotone_pick.tcl printed no $name"
        }
    }
    return $figures
}

command::environment
if {![file isfile $osdi]} {
    datafile::fail "no compiled model $osdi (make model)"
}
set dir $::env(SIGNOFF_DIR)
set header [list ".include $::env(SIGNOFF_HEADER)" ".include [wired_cells $project]"]

# Transistors
command::simulate $project model_ac $dir $header
command::simulate $project twotone $dir $header [tone_edits $short $tone_dbm 1]
set transistor [pick $dir $short $tone_dbm]

# Fit, at the level that the pick took
set fitted [measure model_fit $dir --iip3 [dict get $transistor iip3_dbm]]

# The model in the same decks, in its own folder
set folder [file join $dir model]
file mkdir $folder
set model_header [list ".control" "pre_osdi $osdi" ".endc" ".include $::env(SIGNOFF_HEADER)"]
set include [list {^\.include .*/spice/huallo\.spice$} ".include [file join $dir huallo_fit.spice]"]
command::simulate $project model_ac $folder $model_header $include
command::simulate $project twotone $folder $model_header \
    [concat $include [tone_edits $full [dict get $transistor tone_dbm] 0]]
set model [pick $folder $full [dict get $transistor tone_dbm]]
set compared [measure model_check $dir]

# Figures
foreach {name value} $transistor {
    if {$name in {iip3_dbm tone_dbm im3_slope im3_margin_db qualified}} {
        puts [format "transistor_%s = %s" $name $value]
    }
}
puts "iip3_dbm = [dict get $model iip3_dbm]"
puts "model_im3_slope = [dict get $model im3_slope]"
puts $compared
puts $fitted
