# Currents of the layout's paths at the operating point, in mA
#
# Reads the run log: the printed v(rfout) and i(vdd), and the table that
# "show q : ic ie" writes, whose device names ngspice cuts to about twenty
# characters. The prefixes below stay inside that width.
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

# group, name prefix, units expected
set groups {
    q1    q.xdut.xcb.xq1_      32
    q2    q.xdut.xce.xq2_      14
    q3    q.xdut.xef.xq3       2
    rep1  q.xdut.xbias.xqr1\[  8
    rep2  q.xdut.xbias.xqr2\[  2
    rep3  q.xdut.xbias.xqr3.   1
    clamp q.xdut.xbias.xqc.    1
    qb    q.xdut.xbias.xqb\[   32
    qs    q.xdut.xbias.xqs\[   32
}
set mixer_load 1000.0

proc printed {text name} {
    set pattern "^[string map {( \\( ) \\)} $name] = (\\S+)\\s*$"
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} {
        datafile::fail "run.log: expected one line '$name = value', found [expr {[llength $found] / 2}]"
    }
    return [datafile::check_number [lindex $found 1] $name]
}

# Sums of ic and ie by group, from the show tables
proc device_currents {text} {
    global groups
    set sums {}
    foreach {group prefix count} $groups {
        dict set sums $group {ic 0.0 ie 0.0 units 0}
    }
    set names {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key eq "device"} {
            set names [lrange $words 1 end]
            continue
        }
        if {$key ni {ic ie}} {
            continue
        }
        set values [lrange $words 1 end]
        if {[llength $values] != [llength $names]} {
            datafile::fail "run.log: $key row has [llength $values] values for [llength $names] devices"
        }
        foreach name $names value $values {
            datafile::check_number $value "$key of $name"
            foreach {group prefix count} $groups {
                if {[string first $prefix $name] == 0} {
                    dict with sums $group {
                        set $key [expr {[set $key] + $value}]
                        if {$key eq "ic"} {
                            incr units
                        }
                    }
                }
            }
        }
    }
    foreach {group prefix count} $groups {
        set units [dict get $sums $group units]
        if {$units != $count} {
            datafile::fail "run.log: $units devices of group $group ($prefix), expected $count"
        }
    }
    return $sums
}

set options [datafile::options $argv {}]
set text [datafile::read_text [file join [dict get $options dir] run.log]]
set rfout [printed $text v(rfout)]
set supply [expr {-[printed $text i(vdd)]}]
set sums [device_currents $text]

proc current {sums group key} {
    return [expr {abs([dict get $sums $group $key]) * 1e3}]
}

# The rail feed carries Q1's collector current and the clamp's; the limiter
# reference returns a little to the rail, which is left out, so the figure is
# an upper bound. The bias cell's own supply is all but Q2's and Q3's
# collector currents, which reach vdd through L2 and the buffer.
set q3_emitter [current $sums q3 ie]
datafile::print [list \
    q1_emitter_ma [current $sums q1 ie] \
    q1_collector_ma [current $sums q1 ic] \
    q1_base_ma [expr {[current $sums q1 ie] - [current $sums q1 ic]}] \
    q2_emitter_ma [current $sums q2 ie] \
    q2_collector_ma [current $sums q2 ic] \
    q2_base_ma [expr {[current $sums q2 ie] - [current $sums q2 ic]}] \
    q3_emitter_ma $q3_emitter \
    q3_collector_ma [current $sums q3 ic] \
    q3_base_ma [expr {$q3_emitter - [current $sums q3 ic]}] \
    q3_sink_ma [expr {$q3_emitter - $rfout / $mixer_load * 1e3}] \
    rep1_emitter_ma [current $sums rep1 ie] \
    rep2_emitter_ma [current $sums rep2 ie] \
    rep3_emitter_ma [current $sums rep3 ie] \
    core_emitter_ma [current $sums qb ie] \
    slave_emitter_ma [current $sums qs ie] \
    rail_feed_ma [expr {[current $sums q1 ic] + [current $sums clamp ie]}] \
    supply_ma [expr {$supply * 1e3}] \
    bias_supply_ma [expr {$supply * 1e3 - [current $sums q2 ic] - [current $sums q3 ic]}]]
exit 0
