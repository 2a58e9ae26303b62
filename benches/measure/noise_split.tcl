# Each instance's share of F - 1 at one frequency, from a one-point noise summary
# and the netlist that the run simulated
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set boltzmann 1.380649e-23
set t0 290.0
set smallest_share 0.002
# signoff's summary line shows 30 figures: the three totals and 27 more
set most_shares 27

set options [datafile::options $argv {--spot 1 --rs 1} {--rs 50}]
set dir [dict get $options dir]
set spot [dict get $options --spot]
set rs [dict get $options --rs]
if {!($spot > 0)} {
    datafile::fail "spot frequency $spot is not positive"
}
if {!($rs > 0)} {
    datafile::fail "source resistance $rs is not positive"
}

# Reading the printed plot
#
# The file holds 'name = value' for every vector of the noise plot. Names of
# r3_cmc parts hold spaces, and ngspice prints some parts twice.
set tag [string map {. p} [format %g [expr {$spot / 1e9}]]]
set path [file join $dir noise_split_$tag.txt]
set lines [split [datafile::read_text $path] \n]

set number 0
set vectors [dict create]
foreach line $lines {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^(\S.*\S|\S)\s+=\s+(\S+)\s*$} $line -> name value]} {
        datafile::fail "$path line $number does not parse: [string range $line 0 79]"
    }
    datafile::check_number $value "$path line $number"
    dict lappend vectors $name $value
}

proc single {name} {
    global vectors path
    if {![dict exists $vectors $name]} {
        datafile::fail "$path: missing $name"
    }
    set values [lsort -unique -real [dict get $vectors $name]]
    if {[llength $values] > 1} {
        datafile::fail "$path: $name is printed with different values: [join $values {, }]"
    }
    return [lindex $values 0]
}

set frequency [single frequency]
if {abs($frequency - $spot) > 1e-6 * $spot} {
    datafile::fail "$path: frequency is $frequency Hz, expected $spot Hz"
}
set inoise [single inoise_spectrum]
set onoise [single onoise_spectrum]
if {!($inoise > 0 && $onoise > 0)} {
    datafile::fail "$path: inoise_spectrum $inoise and onoise_spectrum $onoise must be positive"
}

# Device totals
#
# A part is named after its device with '_' and the mechanism, so a name is a
# total unless the name before one of its underscores is also printed.
set devices {}
dict for {name values} $vectors {
    if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
        dict set devices [string range $name 7 end] 1
    }
}
if {[dict size $devices] == 0} {
    datafile::fail "$path: no onoise_ vectors of devices; the noise run needs a summary (points per summary 1)"
}
set totals [dict create]
foreach device [dict keys $devices] {
    set part 0
    set start 0
    while {[set at [string first _ $device $start]] > 0} {
        if {[dict exists $devices [string range $device 0 [expr {$at - 1}]]]} {
            set part 1
            break
        }
        set start [expr {$at + 1}]
    }
    if {!$part} {
        dict set totals $device [single onoise_$device]
    }
}

# Each device's share, and their sum against the input-referred noise
set source_noise [expr {4.0 * $boltzmann * $t0 * $rs * ($onoise / $inoise) ** 2}]
set device_shares [dict create]
set sum 0.0
dict for {device value} $totals {
    set share [expr {$value * $value / $source_noise}]
    dict set device_shares $device $share
    set sum [expr {$sum + $share}]
}
set excess [expr {$inoise * $inoise / (4.0 * $boltzmann * $t0 * $rs)}]
if {abs($sum - $excess) > 1e-4 * $excess} {
    datafile::fail "$path: the devices' shares add to $sum, but inoise gives F - 1 = $excess"
}

# The simulated netlist
#
# signoff leaves the deck that it ran as run.sp in the run folder, and the
# cells as cells.spice beside it (SIGNOFF_NETLIST), which run.sp includes by
# a relative path. With the wiring put back (benches/wired.tcl) the deck is
# noise_split.run.sp, which includes the wired cells by their full path. Only
# files in the run folder or the project are read: the kit's model files hold
# none of the circuit's instances. Every card is kept by its scope (a
# subcircuit's name, or "" for the top level) and name, in lower case as
# ngspice names the noise vectors; a file's name keeps its case.
set netlist [file join $dir noise_split.run.sp]
if {![file exists $netlist]} {
    set netlist [file join $dir run.sp]
}
set readable [list [file normalize $dir] [file normalize [pwd]]]

proc ours {path} {
    global readable
    set path [file normalize $path]
    foreach folder $readable {
        if {[string first "$folder/" $path] == 0} {
            return 1
        }
    }
    return 0
}
set cards [dict create]
set subckts [dict create]
set order 0

proc netlist_lines {path top} {
    set raw [split [datafile::read_text $path] \n]
    # ngspice takes a deck's first line for its title
    if {$top} {
        set raw [lrange $raw 1 end]
    }
    set lines {}
    set number [expr {$top ? 1 : 0}]
    foreach line $raw {
        incr number
        regsub {\s+(\$\s|;).*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                datafile::fail "$path line $number continues no card"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Words of a card, with 'name = value' as one word and {...} or '...' whole
proc card_words {line} {
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {(?:[^\s{}']+|\{[^{}]*\}|'[^']*')+} $line]
}

proc read_netlist {path top} {
    global cards subckts order
    set scopes [list ""]
    set control 0
    foreach entry [netlist_lines $path $top] {
        lassign $entry number line
        set words [card_words [string tolower $line]]
        set first [lindex $words 0]
        set where "$path line $number"
        if {$control} {
            set control [expr {$first ne ".endc"}]
            continue
        }
        switch -glob -- $first {
            .control {
                set control 1
            }
            .end {
                break
            }
            .subckt {
                set name [lindex $words 1]
                if {$name eq "" || [string first = $name] >= 0} {
                    datafile::fail "$where: .subckt without a name"
                }
                if {[dict exists $subckts $name]} {
                    datafile::fail "$where: subcircuit $name is defined twice"
                }
                dict set subckts $name $where
                lappend scopes $name
            }
            .ends {
                if {[llength $scopes] < 2} {
                    datafile::fail "$where: .ends outside a .subckt"
                }
                set scopes [lrange $scopes 0 end-1]
            }
            .inc - .include {
                set file [string trim [lindex [card_words $line] 1] {"'}]
                if {$file eq ""} {
                    datafile::fail "$where: .include without a file"
                }
                set file [file join [file dirname $path] $file]
                if {[ours $file]} {
                    read_netlist $file 0
                }
            }
            .* {
            }
            default {
                set scope [lindex $scopes end]
                if {[dict exists $cards $scope $first]} {
                    datafile::fail "$where: $first appears twice in [expr {$scope eq {} ? {the top level} : $scope}]"
                }
                set card [dict create where $where order [incr order]]
                if {[string index $first 0] eq "x"} {
                    # x name nets... subcircuit [params:] key=value...
                    set nodes {}
                    set parameters {}
                    foreach word [lrange $words 1 end] {
                        if {$word eq "params:"} {
                            continue
                        }
                        if {[string first = $word] > 0} {
                            lappend parameters $word
                        } elseif {[llength $parameters] > 0} {
                            datafile::fail "$where: $word follows the parameters of $first"
                        } else {
                            lappend nodes $word
                        }
                    }
                    if {[llength $nodes] < 2} {
                        datafile::fail "$where: $first needs nets and a subcircuit"
                    }
                    dict set card model [lindex $nodes end]
                    dict set card nets [lrange $nodes 0 end-1]
                    dict set card parameters [lsort $parameters]
                }
                dict set cards $scope $first $card
            }
        }
    }
    if {$top && $control} {
        datafile::fail "$path: .control without .endc"
    }
    if {[llength $scopes] > 1} {
        datafile::fail "$path ends inside .subckt [lindex $scopes end]"
    }
}
read_netlist $netlist 1

# The instance path of a charged instance, down to the first instance of a
# cell that the netlist does not define (the kit's), and its card
proc unit_of {instance} {
    global cards subckts netlist
    set scope ""
    set path {}
    set names [split $instance .]
    foreach name $names {
        if {![dict exists $cards $scope $name]} {
            set in [expr {$scope eq "" ? "the top level" : "subcircuit $scope"}]
            datafile::fail "$netlist has no instance $name in $in, which the noise vectors charge $instance to"
        }
        set card [dict get $cards $scope $name]
        lappend path $name
        if {[llength $path] == [llength $names]} {
            break
        }
        if {![dict exists $card model]} {
            datafile::fail "$netlist: [join $path .] is no subcircuit instance, but the noise vectors name $instance"
        }
        if {![dict exists $subckts [dict get $card model]]} {
            break
        }
        set scope [dict get $card model]
    }
    return [list [join $path .] $scope $card]
}

# Shares, one for each instance
#
# A device is charged to the subcircuit instance that holds it (the kit's
# npn13G2, rsil and MOS are subcircuits, and so is our coil), and units of
# one array are charged together. On the schematic the units are named
# after their array (xq1_0 to xq1_31, xqb[0] to xqb[31]). The extraction
# names its devices x0, x1 and so on, so such devices in one instance are
# one array where their cards hold the same subcircuit, nets and
# parameters; an array of several is named after its instance, subcircuit
# and count (xdut.xcb.npn13g2_x32).
set shares [dict create]
set arrays [dict create]
dict for {device share} $device_shares {
    set names [split $device .]
    if {[llength $names] >= 3} {
        set instance [join [lrange $names 1 end-1] .]
    } else {
        set instance $device
    }
    lassign [unit_of $instance] instance scope card
    set leaf [lindex [split $instance .] end]
    set parent [join [lrange [split $instance .] 0 end-1] .]
    if {[regexp {^x[0-9]+$} $leaf] && [dict exists $card model]} {
        set key [list $parent [dict get $card model] [dict get $card nets] [dict get $card parameters]]
        if {![dict exists $arrays $key]} {
            set units {}
            dict for {name other} [dict get $cards $scope] {
                if {[regexp {^x[0-9]+$} $name] && [dict exists $other model]
                        && [dict get $other model] eq [dict get $card model]
                        && [dict get $other nets] eq [dict get $card nets]
                        && [dict get $other parameters] eq [dict get $card parameters]} {
                    lappend units [list [dict get $other order] $name]
                }
            }
            set units [lsort -integer -index 0 $units]
            dict set arrays $key [dict create parent $parent model [dict get $card model] \
                count [llength $units] first [lindex $units 0 1]]
        }
        set instance [list array $key]
    } else {
        regsub {(_[0-9]+|\[[0-9]+\])$} $instance {} instance
    }
    if {[dict exists $shares $instance]} {
        set share [expr {[dict get $shares $instance] + $share}]
    }
    dict set shares $instance $share
}

# Names of the arrays: a lone unit keeps its own; two arrays of one
# subcircuit and count in one instance take their first units' names too
proc join_path {args} {
    return [join [lsearch -all -inline -not -exact $args ""] .]
}
set named [dict create]
dict for {key array} $arrays {
    set parent [dict get $array parent]
    set model [dict get $array model]
    set count [dict get $array count]
    if {$count == 1} {
        set name [join_path $parent [dict get $array first]]
    } else {
        set name [join_path $parent ${model}_x$count]
    }
    dict lappend named $name $key
}
set labels [dict create]
dict for {name keys} $named {
    foreach key $keys {
        if {[llength $keys] > 1} {
            set array [dict get $arrays $key]
            set name [join_path [dict get $array parent] \
                [dict get $array first]_[dict get $array model]_x[dict get $array count]]
        }
        dict set labels [list array $key] $name
    }
}
set labelled [dict create]
dict for {instance share} $shares {
    if {[dict exists $labels $instance]} {
        set label [dict get $labels $instance]
        if {[dict exists $shares $label]} {
            set array [dict get $arrays [lindex $instance 1]]
            set first [join_path [dict get $array parent] [dict get $array first]]
            datafile::fail "$path: the array from $first and the instance $label both print as $label"
        }
        set instance $label
    }
    dict set labelled $instance $share
}
set shares $labelled

set figures [list \
    f_minus_1 $sum \
    nf_db [expr {10.0 * log10(1.0 + $sum)}] \
    nf_inoise_db [expr {10.0 * log10(1.0 + $excess)}]]

# Figure names allow letters, digits and underscores only. The largest
# shares come first; where more than the line's room pass the threshold,
# the last two places go to the sum of the ones left out (rest) and their
# number (rest_count).
set printed [dict create f_minus_1 total nf_db total nf_inoise_db total rest total rest_count total]
set ranked [lsort -stride 2 -index 1 -real -decreasing [lsort -stride 2 -index 0 $shares]]
set above {}
foreach {instance share} $ranked {
    if {!($share > $smallest_share)} {
        break
    }
    lappend above $instance $share
}
set left {}
if {[llength $above] / 2 > $most_shares} {
    set left [lrange $above [expr {2 * ($most_shares - 2)}] end]
    set above [lrange $above 0 [expr {2 * ($most_shares - 2) - 1}]]
}
foreach {instance share} $above {
    set name [string trim [regsub -all {[^a-z0-9_]+} [string tolower $instance] _] _]
    if {![regexp {^[a-z]} $name]} {
        datafile::fail "$path: $instance gives no figure name"
    }
    if {[dict exists $printed $name]} {
        datafile::fail "$path: $instance and [dict get $printed $name] both print as $name"
    }
    dict set printed $name $instance
    lappend figures $name $share
}
if {[llength $left] > 0} {
    set rest 0.0
    foreach {instance share} $left {
        set rest [expr {$rest + $share}]
    }
    lappend figures rest $rest rest_count [expr {[llength $left] / 2}]
}

datafile::print $figures
exit 0
