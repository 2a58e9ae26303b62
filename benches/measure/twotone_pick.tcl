# IIP3 from a two-tone run of two or three levels, at the pair of levels that is weakly nonlinear
#
# The levels are tone_dbm, +6 and, where the run goes on after the second
# step, +12 dB. Each is held until the next step and read over the last two
# beats before it ends. A pair qualifies where its IM3 slope is within
# 3 +- 0.3 and IM3 stands 20 dB clear of the half-spacing bins. Of the pairs
# that qualify, or else of all, the one whose slope lies nearest 3 is taken.
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set options [datafile::options $argv {--tones 2 --times 3 --level 1}]
set dir [dict get $options dir]
lassign [dict get $options --tones] f1 f2
lassign [dict get $options --times] step1 step2 stop
set level [dict get $options --level]
if {!($f2 > $f1 && $f1 > 0)} {
    datafile::fail "tones $f1 and $f2 Hz must be positive and rising"
}
set window [expr {2.0 / ($f2 - $f1)}]

# A third level that ends where the second does was never applied
set ends [list $step1 $step2]
if {$stop > $step2} {
    lappend ends $stop
}
set previous 0.0
foreach end $ends {
    if {!($end - $previous >= $window)} {
        datafile::fail "levels ending at $step1, $step2 and $stop s are not each two beats ($window s) or longer"
    }
    set previous $end
}

set script [file join [file dirname [file normalize [info script]]] twotone.tcl]
set pairs {}
for {set k 1} {$k < [llength $ends]} {incr k} {
    set first [lindex $ends [expr {$k - 1}]]
    set second [lindex $ends $k]
    set shift [expr {6 * ($k - 1)}]
    set low [expr {$level + $shift}]
    if {[catch {exec tclsh $script --tones $f1 $f2 \
            --low [expr {$first - $window}] $first $low \
            --high [expr {$second - $window}] $second [expr {$low + 6}] $dir} output]} {
        datafile::fail "twotone.tcl at $low dBm: $output"
    }
    set figures [dict create tone_dbm $low]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            datafile::fail "twotone.tcl printed an unexpected line: $line"
        }
        dict set figures $name [datafile::check_number $value "twotone.tcl $name"]
    }
    foreach name {iip3_dbm im3_slope tone_slope im3_margin_db} {
        if {![dict exists $figures $name]} {
            datafile::fail "twotone.tcl printed no $name at $low dBm"
        }
    }
    dict set figures qualified [expr {abs([dict get $figures im3_slope] - 3.0) <= 0.3
        && [dict get $figures im3_margin_db] >= 20.0}]
    lappend pairs $figures
}

set best {}
foreach pair $pairs {
    if {$best eq ""
            || ([dict get $pair qualified] && ![dict get $best qualified])
            || ([dict get $pair qualified] == [dict get $best qualified]
                && abs([dict get $pair im3_slope] - 3.0) < abs([dict get $best im3_slope] - 3.0))} {
        set best $pair
    }
}

datafile::print [list \
    iip3_dbm [dict get $best iip3_dbm] \
    tone_dbm [dict get $best tone_dbm] \
    im3_slope [dict get $best im3_slope] \
    tone_slope [dict get $best tone_slope] \
    im3_margin_db [dict get $best im3_margin_db] \
    qualified [dict get $best qualified] \
    iip3_low_pair_dbm [dict get [lindex $pairs 0] iip3_dbm] \
    im3_slope_low_pair [dict get [lindex $pairs 0] im3_slope] \
    iip3_high_pair_dbm [dict get [lindex $pairs end] iip3_dbm] \
    im3_slope_high_pair [dict get [lindex $pairs end] im3_slope]]
