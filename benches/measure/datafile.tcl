# Reading ngspice wrdata files and taking windows of them

namespace eval datafile {}

proc datafile::fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc datafile::check_number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || abs($value) > 1.7976931348623157e308} {
        fail "$what is not a finite number: $value"
    }
    return $value
}

# The whole text of a file
proc datafile::read_text {path} {
    if {![file readable $path]} {
        fail "missing file $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Command line
#
# Spec maps each option to its count of values, and an option without a
# default must be given. The run folder comes from the argument or else
# from SIGNOFF_DIR.
proc datafile::options {argv spec {defaults {}}} {
    set values $defaults
    set positional {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {[string match --* $word]} {
            if {![dict exists $spec $word]} {
                fail "unknown option $word"
            }
            set count [dict get $spec $word]
            if {$i + $count >= [llength $argv]} {
                fail "option $word needs $count value(s)"
            }
            set given {}
            for {set k 1} {$k <= $count} {incr k} {
                lappend given [check_number [lindex $argv [expr {$i + $k}]] "option $word"]
            }
            incr i $count
            dict set values $word [expr {$count == 1 ? [lindex $given 0] : $given}]
        } else {
            lappend positional $word
        }
    }
    dict for {name count} $spec {
        if {![dict exists $values $name]} {
            fail "option $name is required"
        }
    }

    if {[llength $positional] > 1} {
        fail "more than one run folder given: $positional"
    }
    if {[llength $positional] == 1} {
        set dir [lindex $positional 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        fail "no run folder given and SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $dir]} {
        fail "run folder $dir does not exist"
    }
    dict set values dir $dir
    return $values
}

# Reading
#
# A table is a dict of the file, its names in header order (the scale
# first) and its columns by name.
proc datafile::read {path {scales {}}} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    if {[catch {open $path r} handle]} {
        fail "cannot open $path: $handle"
    }
    set text [::read $handle]
    close $handle

    set lines [split $text \n]
    set names [string trim [lindex $lines 0]]
    if {[catch {llength $names}] || [llength $names] == 0} {
        fail "$path: no header line"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_#.()]*$} $name]} {
            fail "$path: bad column name '$name' in the header"
        }
        if {[info exists seen($name)]} {
            fail "$path: column $name appears twice"
        }
        set seen($name) 1
    }
    set scale [lindex $names 0]
    if {[llength $scales] > 0 && $scale ni $scales} {
        fail "$path: first column is $scale, expected [join $scales { or }]"
    }

    # Only these characters can make a number, so nan, inf and words stop here
    set width [llength $names]
    set number 1
    foreach name $names {
        set column($name) {}
    }
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {[^-+0-9.eE \t\r]} $line]} {
            fail "$path line $number does not parse: [string range $line 0 79]"
        }
        if {[llength $line] != $width} {
            fail "$path line $number has [llength $line] values, the header names $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                fail "$path line $number does not parse: $value"
            }
            lappend column($name) $value
        }
    }

    if {[llength $column($scale)] == 0} {
        fail "$path has no data rows"
    }
    set columns [dict create]
    foreach name $names {
        set values $column($name)
        set top [tcl::mathfunc::max {*}$values]
        set bottom [tcl::mathfunc::min {*}$values]
        if {$top > 1.7976931348623157e308 || $bottom < -1.7976931348623157e308} {
            fail "$path: column $name holds a value that is not finite"
        }
        dict set columns $name $values
    }
    set previous -Inf
    foreach value [dict get $columns $scale] {
        if {$value < $previous} {
            fail "$path: $scale is not in increasing order at $value"
        }
        set previous $value
    }
    return [dict create file $path names $names columns $columns]
}

proc datafile::scale {table} {
    return [column $table [lindex [dict get $table names] 0]]
}

proc datafile::column {table name} {
    if {![dict exists $table columns $name]} {
        fail "[dict get $table file]: missing column $name"
    }
    return [dict get $table columns $name]
}

proc datafile::require {table args} {
    foreach name $args {
        column $table $name
    }
}

# Windows
#
# The edges get a slack of 1e-8 of their size, because wrdata prints nine
# digits and a sweep's last point can miss its stop value by a rounding.
proc datafile::slack {low high} {
    return [expr {1e-8 * max(abs($low), abs($high))}]
}

proc datafile::covers {table low high} {
    set x [scale $table]
    set slack [slack $low $high]
    return [expr {[lindex $x 0] <= $low + $slack && [lindex $x end] >= $high - $slack}]
}

# Values of every column at one point of the scale, linear between rows
proc datafile::row_at {table at} {
    set x [scale $table]
    set i [lsearch -sorted -real -bisect $x $at]
    if {$i < 0} {
        set i 0
    }
    if {$i >= [llength $x] - 1} {
        set i [expr {[llength $x] - 2}]
    }
    set row {}
    foreach name [dict get $table names] {
        set values [dict get $table columns $name]
        if {[llength $x] == 1} {
            lappend row [lindex $values 0]
            continue
        }
        set x0 [lindex $x $i]
        set x1 [lindex $x [expr {$i + 1}]]
        set y0 [lindex $values $i]
        set y1 [lindex $values [expr {$i + 1}]]
        if {$x1 == $x0} {
            lappend row $y1
        } else {
            lappend row [expr {$y0 + ($y1 - $y0) * ($at - $x0) / ($x1 - $x0)}]
        }
    }
    return $row
}

proc datafile::value_at {table name at what} {
    column $table $name
    set x [scale $table]
    if {![covers $table $at $at]} {
        fail "[dict get $table file]: $what at $at is outside the data ([lindex $x 0] to [lindex $x end])"
    }
    set index [lsearch -exact [dict get $table names] $name]
    set row [row_at $table $at]
    return [lindex $row $index]
}

# The rows from low to high, with rows interpolated at the edges where
# no row falls within the slack
proc datafile::window {table low high what} {
    set file [dict get $table file]
    set x [scale $table]
    if {!($low < $high)} {
        fail "$what window $low to $high is empty"
    }
    if {![covers $table $low $high]} {
        fail "$file: $what window $low to $high is not covered by the data ([lindex $x 0] to [lindex $x end])"
    }
    set slack [slack $low $high]

    set first [lsearch -sorted -real -bisect $x [expr {$low - $slack}]]
    if {$first < 0 || [lindex $x $first] < $low - $slack} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $x [expr {$high + $slack}]]

    set names [dict get $table names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name [lrange [dict get $table columns $name] $first $last]
    }
    if {$first > $last || [lindex $x $first] > $low + $slack} {
        foreach name $names value [row_at $table $low] {
            dict set columns $name [linsert [dict get $columns $name] 0 $value]
        }
    }
    if {$first > $last || [lindex $x $last] < $high - $slack} {
        foreach name $names value [row_at $table $high] {
            dict lappend columns $name $value
        }
    }
    return [dict create file $file names $names columns $columns]
}

# Trapezoidal mean over the span of the scale
proc datafile::mean {x y what} {
    set span [expr {[lindex $x end] - [lindex $x 0]}]
    if {[llength $x] < 2 || $span <= 0} {
        fail "$what: too few points for a mean"
    }
    set area 0.0
    set x0 [lindex $x 0]
    set y0 [lindex $y 0]
    foreach x1 [lrange $x 1 end] y1 [lrange $y 1 end] {
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
        set x0 $x1
        set y0 $y1
    }
    return [expr {$area / $span}]
}

proc datafile::db {value what} {
    if {!($value > 0)} {
        fail "$what is $value, which has no logarithm"
    }
    return [expr {20.0 * log10($value)}]
}

proc datafile::print {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# One-bin Fourier amplitude
#
# Each signal is taken as linear between its samples and integrated
# against exp(-j w t) exactly on every step, so the uneven steps of the
# transient need no resampling.
proc datafile::segment_weights {theta} {
    if {abs($theta) < 0.05} {
        set t2 [expr {$theta * $theta}]
        set whole_re [expr {1.0 - $t2 / 6.0 + $t2 * $t2 / 120.0}]
        set whole_im [expr {-$theta / 2.0 + $theta * $t2 / 24.0}]
        set end_re [expr {0.5 - $t2 / 8.0 + $t2 * $t2 / 144.0}]
        set end_im [expr {-$theta / 3.0 + $theta * $t2 / 30.0}]
    } else {
        set s [expr {sin($theta)}]
        set c [expr {cos($theta)}]
        set whole_re [expr {$s / $theta}]
        set whole_im [expr {-(1.0 - $c) / $theta}]
        set end_re [expr {($c + $theta * $s - 1.0) / ($theta * $theta)}]
        set end_im [expr {($theta * $c - $s) / ($theta * $theta)}]
    }
    return [list [expr {$whole_re - $end_re}] [expr {$whole_im - $end_im}] $end_re $end_im]
}

proc datafile::tone_amplitude {time values frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set origin [lindex $time 0]
    set sum_re 0.0
    set sum_im 0.0
    set ta [lindex $time 0]
    set xa [lindex $values 0]
    foreach tb [lrange $time 1 end] xb [lrange $values 1 end] {
        set step [expr {$tb - $ta}]
        if {$step > 0} {
            lassign [datafile::segment_weights [expr {$omega * $step}]] wa_re wa_im wb_re wb_im
            set part_re [expr {$xa * $wa_re + $xb * $wb_re}]
            set part_im [expr {$xa * $wa_im + $xb * $wb_im}]
            set phase [expr {$omega * ($ta - $origin)}]
            set c [expr {cos($phase)}]
            set s [expr {sin($phase)}]
            set sum_re [expr {$sum_re + $step * ($c * $part_re + $s * $part_im)}]
            set sum_im [expr {$sum_im + $step * ($c * $part_im - $s * $part_re)}]
        }
        set ta $tb
        set xa $xb
    }
    set length [expr {[lindex $time end] - $origin}]
    return [expr {2.0 * hypot($sum_re, $sum_im) / $length}]
}
