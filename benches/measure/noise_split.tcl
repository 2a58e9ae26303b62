# Each device's share of F - 1 at one frequency, from a one-point noise summary
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set boltzmann 1.380649e-23
set t0 290.0
set smallest_share 0.002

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
if {![file isfile $path]} {
    datafile::fail "missing file $path"
}
if {[catch {open $path r} handle]} {
    datafile::fail "cannot open $path: $handle"
}
set lines [split [read $handle] \n]
close $handle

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

# Shares, one for each instance
#
# A device is charged to the subcircuit instance that holds it (the kit's
# npn13G2, rsil and MOS are subcircuits, and so is our coil), and units of
# one array (xq1_0 to xq1_31, xqb[0] to xqb[31]) are charged together.
set source_noise [expr {4.0 * $boltzmann * $t0 * $rs * ($onoise / $inoise) ** 2}]
set shares [dict create]
set sum 0.0
dict for {device value} $totals {
    set names [split $device .]
    if {[llength $names] >= 3} {
        set instance [join [lrange $names 1 end-1] .]
    } else {
        set instance $device
    }
    regsub {(_[0-9]+|\[[0-9]+\])$} $instance {} instance
    set share [expr {$value * $value / $source_noise}]
    if {[dict exists $shares $instance]} {
        set share [expr {[dict get $shares $instance] + $share}]
    }
    dict set shares $instance $share
}
foreach share [dict values $shares] {
    set sum [expr {$sum + $share}]
}

# Total against the input-referred noise
set excess [expr {$inoise * $inoise / (4.0 * $boltzmann * $t0 * $rs)}]
if {abs($sum - $excess) > 1e-4 * $excess} {
    datafile::fail "$path: the devices' shares add to $sum, but inoise gives F - 1 = $excess"
}

set figures [list \
    f_minus_1 $sum \
    nf_db [expr {10.0 * log10(1.0 + $sum)}] \
    nf_inoise_db [expr {10.0 * log10(1.0 + $excess)}]]

# Figure names allow letters, digits and underscores only
set printed [dict create f_minus_1 total nf_db total nf_inoise_db total]
set ranked [lsort -stride 2 -index 1 -real -decreasing [lsort -stride 2 -index 0 $shares]]
foreach {instance share} $ranked {
    if {!($share > $smallest_share)} {
        break
    }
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

datafile::print $figures
exit 0
