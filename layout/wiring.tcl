# Extracted wiring capacitance of a block's nets against its estimated wire loads
#
# tclsh layout/wiring.tcl SCHEMATIC EXTRACTED [GROUND]
#
# SCHEMATIC is the netlist with the estimated loads (capacitors named CW*),
# EXTRACTED the block's extraction (its capacitors named Cw*). Each line is
# NET ESTIMATED_fF TO_GROUND_fF TOTAL_fF, where TOTAL also counts coupling
# to other nets, then a last line with the sums, where every extracted
# capacitor counts once.

source [file join [file dirname [file normalize [info script]]] .. benches measure datafile.tcl]

# Value with an optional SPICE scale letter, in fF
proc femtofarads {value where} {
    set scales {f 1e-15 p 1e-12 n 1e-9 a 1e-18 u 1e-6}
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)([fpnau]?)$} \
            $value -> number - - scale]} {
        datafile::fail "$where: capacitance '$value' is not a number"
    }
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    set farads [expr {$number * $factor}]
    if {!($farads >= 0)} {
        datafile::fail "$where: negative capacitance $value"
    }
    return [expr {$farads * 1e15}]
}

proc value_of {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return 0.0
}

# Capacitors of one netlist whose name matches the pattern
proc capacitors {path pattern} {
    if {![file readable $path]} {
        datafile::fail "no netlist $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* . +}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {![string match -nocase c* $name]} {
            continue
        }
        if {![string match $pattern $name]} {
            datafile::fail "$path:$number: capacitor $name is neither a wire load nor extracted wiring"
        }
        if {[llength $words] < 4} {
            datafile::fail "$path:$number: capacitor line has no value: $line"
        }
        lassign $words - first second value
        lappend found $first $second [femtofarads $value "$path:$number"]
    }
    return $found
}

lassign $argv schematic extracted ground
if {[llength $argv] < 2 || [llength $argv] > 3} {
    datafile::fail "usage: wiring.tcl SCHEMATIC EXTRACTED \[GROUND\]"
}
if {$ground eq ""} {
    set ground vss
}

set estimated {}
foreach {first second value} [capacitors $schematic CW*] {
    if {$second ne $ground} {
        datafile::fail "$schematic: wire load on $first goes to $second, not $ground"
    }
    dict set estimated $first [expr {[value_of $estimated $first] + $value}]
}

set to_ground {}
set total {}
set wiring 0.0
foreach {first second value} [capacitors $extracted Cw*] {
    set wiring [expr {$wiring + $value}]
    foreach net [list $first $second] other [list $second $first] {
        if {$net eq $ground} {
            continue
        }
        dict set total $net [expr {[value_of $total $net] + $value}]
        if {$other eq $ground} {
            dict set to_ground $net [expr {[value_of $to_ground $net] + $value}]
        }
    }
}
if {[dict size $total] == 0} {
    datafile::fail "$extracted holds no extracted wiring"
}

set estimated_sum 0.0
set ground_sum 0.0
foreach net [lsort [dict keys [dict merge $estimated $total]]] {
    set row [list [value_of $estimated $net] [value_of $to_ground $net] [value_of $total $net]]
    puts [format "%-16s %8.2f %8.2f %8.2f" $net {*}$row]
    set estimated_sum [expr {$estimated_sum + [lindex $row 0]}]
    set ground_sum [expr {$ground_sum + [lindex $row 1]}]
}
puts [format "%-16s %8.2f %8.2f %8.2f" all $estimated_sum $ground_sum $wiring]
