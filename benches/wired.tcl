# The rf or rin deck on signoff's netlist with the counted wiring put back
#
#   tclsh benches/wired.tcl rf|rin                         one run, from signoff (command bench)
#   tclsh benches/wired.tcl wire NETLIST PATHS TEMP CORNER prints NETLIST wired
#   tclsh benches/wired.tcl corner HEADER                  prints the header's resistance corner
#
# The capacitance-only extraction leaves out every via and wire resistance.
# Each path of build/paths.tsv (written by layout/vias.py at 27 C, typical)
# becomes one resistor between its net and the device terminals behind it.

source [file join [file dirname [file normalize [info script]]] command.tcl]

set project [pwd]

# Kit's extraction rules against typical: metal and cuts at each resistance
# corner (Magic's high-end and low-end variants), and metal's temperature
# coefficient (20% from 27 to 85 C). Cuts are taken to follow metal.
set corner_factors {
    typ {metal 1.0 cuts 1.0}
    wcs {metal 1.1705 cuts 2.2222}
    bcs {metal 0.8295 cuts 0.5556}
}
set per_kelvin 0.00345

# Terminal letters of the kit's devices, in netlist order
set terminals {
    npn13g2 {c b e s}
    sg13_hv_pmos {d g s b}
    sg13_hv_nmos {d g s b}
}

proc res_corner {header} {
    set found [regexp -all -inline {cornerRES\.lib\s+res_([a-z]+)} $header]
    if {[llength $found] != 2} {
        datafile::fail "header: expected one cornerRES.lib line, found [expr {[llength $found] / 2}]"
    }
    set corner [lindex $found 1]
    if {![dict exists $::corner_factors $corner]} {
        datafile::fail "header: unknown resistance corner res_$corner"
    }
    return $corner
}

# path -> {block net far cuts metal}
proc read_paths {path} {
    set paths {}
    foreach line [split [datafile::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] != 6} {
            datafile::fail "$path: expected 'path block net far cuts_ohm metal_ohm': $line"
        }
        lassign $words name block net far cuts metal
        datafile::check_number $cuts "cuts of $name"
        datafile::check_number $metal "metal of $name"
        if {$net eq "-" || $far eq "-"} {
            datafile::fail "$path: path $name names no net or no terminals behind it"
        }
        dict set paths $name [list $block $net [split $far ,] $cuts $metal]
    }
    if {[dict size $paths] == 0} {
        datafile::fail "$path: no paths"
    }
    return $paths
}

proc path_ohm {cuts metal temp corner} {
    set factors [dict get $::corner_factors $corner]
    set heat [expr {1.0 + $::per_kelvin * ($temp - 27.0)}]
    return [expr {($cuts * [dict get $factors cuts] + $metal * [dict get $factors metal]) * $heat}]
}

# Does terminal INDEX of a device of MODEL belong behind a path with these far terms?
proc behind {model index far} {
    foreach term $far {
        lassign [split [string tolower $term] :] want letter
        if {$want ne $model} {
            continue
        }
        if {$letter eq ""} {
            return 1
        }
        if {![dict exists $::terminals $model]} {
            datafile::fail "no terminal letters for $model"
        }
        if {[lindex [dict get $::terminals $model] $index] eq $letter} {
            return 1
        }
    }
    return 0
}

proc wire {text paths temp corner} {
    # continuation lines joined first
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set moved {}
    set out {}
    set block ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set block [string tolower [lindex $words 1]]
            lappend out $line
            continue
        }
        if {$key eq ".ends"} {
            dict for {name path} $paths {
                lassign $path owner net far cuts metal
                if {$owner eq $block} {
                    set ohm [path_ohm $cuts $metal $temp $corner]
                    lappend out [format "Rwired_%s %s %s__wired_%s %.6g" $name $net $net $name $ohm]
                }
            }
            set block ""
            lappend out $line
            continue
        }
        if {$block eq "" || [string index $key 0] ne "x"} {
            lappend out $line
            continue
        }

        # X NODE... MODEL PARAM=...: the model is the last word before the parameters
        set last [expr {[llength $words] - 1}]
        while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
            incr last -1
        }
        set model [string tolower [lindex $words $last]]
        for {set index 0} {$index < $last - 1} {incr index} {
            set node [lindex $words [expr {$index + 1}]]
            dict for {name path} $paths {
                lassign $path owner net far
                if {$owner eq $block && [string tolower $node] eq $net && [behind $model $index $far]} {
                    lset words [expr {$index + 1}] "${net}__wired_$name"
                    dict incr moved $name
                }
            }
        }
        lappend out [join $words " "]
    }

    dict for {name path} $paths {
        if {![dict exists $moved $name]} {
            lassign $path owner net far
            datafile::fail "path $name: no terminal [join $far ,] on net $net in $owner"
        }
    }
    return [join $out \n]
}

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
if {$mode ni {rf rin}} {
    datafile::fail "usage: wired.tcl rf|rin"
}

command::environment
if {![info exists ::env(SIGNOFF_TEMP)]} {
    datafile::fail "SIGNOFF_TEMP is not set"
}
set temp [datafile::check_number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
set corner [res_corner [datafile::read_text $::env(SIGNOFF_HEADER)]]
set paths [read_paths [file join $project build paths.tsv]]
set cells [file join $::env(SIGNOFF_DIR) cells_wired.spice]
command::write_file $cells [wire [datafile::read_text $::env(SIGNOFF_NETLIST)] $paths $temp $corner]
command::run_deck $project $mode $cells
