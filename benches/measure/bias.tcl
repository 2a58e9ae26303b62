# Idle point and start-up of the bias, shared by the tran and startup measurements
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

namespace eval bias {}

proc bias::mean_over {table name start end what} {
    set window [datafile::window $table $start $end $what]
    return [datafile::mean [datafile::scale $window] [datafile::column $window $name] $what]
}

# Idle power, Q2's and Q3's collector-base voltages, rfout's level and IC1
proc bias::idle {table start end} {
    set idle [datafile::window $table $start $end "idle"]
    set power {}
    foreach vdd [datafile::column $idle vdd] idd [datafile::column $idle idd] {
        lappend power [expr {$vdd * $idd}]
    }
    return [dict create \
        power_mw [expr {1e3 * [datafile::mean [datafile::scale $idle] $power "idle power"]}] \
        vcb2 [mean_over $idle vcb2 $start $end "idle"] \
        vcb3 [mean_over $idle vcb3 $start $end "idle"] \
        rfout [mean_over $idle rfout $start $end "idle"] \
        ic1 [mean_over $idle ic1 $start $end "idle"]]
}

# Settling of ic1 into 2% of its final value
proc bias::settling {table event end final what} {
    if {!($final > 0)} {
        datafile::fail "ic1 settles to $final A after the $what, expected a positive current"
    }
    set band [expr {0.02 * $final}]
    set window [datafile::window $table $event $end "$what settling"]
    set time [datafile::scale $window]
    set ic1 [datafile::column $window ic1]

    set last -1
    set index 0
    foreach value $ic1 {
        if {abs($value - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == [llength $ic1] - 1} {
        datafile::fail "ic1 has not settled within 2% of $final A by [lindex $time end] s after the $what"
    }

    set t0 [lindex $time $last]
    set t1 [lindex $time [expr {$last + 1}]]
    set y0 [lindex $ic1 $last]
    set y1 [lindex $ic1 [expr {$last + 1}]]
    set edge [expr {$y0 > $final ? $final + $band : $final - $band}]
    set crossing [expr {$t1 > $t0 ? $t0 + ($edge - $y0) / ($y1 - $y0) * ($t1 - $t0) : $t1}]
    return [expr {$crossing - $event}]
}

# Start-up after the ramp and after the release, in seconds
#
# The quiet stretch after the release ends at end, or earlier where a src
# column first moves, because the tank needs time to fill ahead of a tone
# window. The final current is the mean over the last tenth of that stretch.
proc bias::startup {table ramp idle_end ic1_idle release end} {
    set after_ramp [settling $table $ramp $idle_end $ic1_idle "ramp"]

    set quiet_end $end
    if {"src" in [dict get $table names]} {
        set previous $release
        foreach t [datafile::scale $table] value [datafile::column $table src] {
            if {$t > $release && $t < $quiet_end && $value != 0} {
                set quiet_end $previous
                break
            }
            set previous $t
        }
    }
    set tail_start [expr {$release + 0.9 * ($quiet_end - $release)}]
    set ic1_released [mean_over $table ic1 $tail_start $quiet_end "release tail"]
    set after_release [settling $table $release $quiet_end $ic1_released "release"]
    return [list $after_ramp $after_release]
}
