# Counted wiring put back into signoff's extracted netlist
#
# Magic's resistance extraction gives the wires to an npn13G2 terminal no
# resistance: every terminal of a net sits on the net's label. Each path of
# build/paths.tsv (written by layout/vias.py at 27 C, typical) becomes one
# resistor between its net and the device terminals behind it, with the part
# of the path between the units and the label. The rest of the path is the
# extraction's, and a path that it counts whole is left alone.

source [file join [file dirname [file normalize [info script]]] command.tcl]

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

# path -> {block net far cuts metal}, with the cuts and metal that the
# extraction leaves out; a path that it counts whole is skipped
proc read_paths {path} {
    set paths {}
    set listed 0
    foreach line [split [datafile::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] != 8} {
            datafile::fail "$path: expected 'path block net far wired_cuts wired_metal extracted_cuts extracted_metal': $line"
        }
        lassign $words name block net far cuts metal extracted_cuts extracted_metal
        foreach value [list $cuts $metal $extracted_cuts $extracted_metal] {
            datafile::check_number $value "resistance of $name"
        }
        if {$net eq "-" || $far eq "-"} {
            datafile::fail "$path: path $name names no net or no terminals behind it"
        }
        incr listed
        if {$cuts + $metal > 0} {
            dict set paths $name [list $block $net [split $far ,] $cuts $metal]
        }
    }
    if {$listed == 0} {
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
    set blocks {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set block [string tolower [lindex $words 1]]
            lappend blocks $block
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
        lassign $path owner net far
        if {$owner in $blocks && ![dict exists $moved $name]} {
            datafile::fail "path $name: no terminal [join $far ,] on net $net in $owner"
        }
    }
    if {[llength $blocks] == 0} {
        datafile::fail "no subcircuit in the netlist"
    }
    return [join $out \n]
}

# Writes signoff's netlist with the wiring put back into the run folder, at
# the run's temperature and resistance corner, and returns its path
proc wired_cells {project} {
    command::environment
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        datafile::fail "SIGNOFF_TEMP is not set"
    }
    set temp [datafile::check_number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    set corner [res_corner [datafile::read_text $::env(SIGNOFF_HEADER)]]
    set paths [read_paths [file join $project build paths.tsv]]
    set cells [file join $::env(SIGNOFF_DIR) cells_wired.spice]
    command::write_file $cells [wire [datafile::read_text $::env(SIGNOFF_NETLIST)] $paths $temp $corner]
    return $cells
}
