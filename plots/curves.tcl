# Datasheet curves of the extracted core, from signoff sim run folders

source [file join [file dirname [file normalize [info script]]] .. benches measure datafile.tcl]

namespace eval curves {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable rs 50.0
    variable band {5.15e9 5.85e9}
    variable span {4e9 7e9}
    variable corners {tt slow_hot slow_cold fast_cold}
    variable temperatures {-20 27 85}
    variable startup_corners {tt slow_cold}
    variable bin_width 1.0
    variable samples 300
    variable colors {tt #000000 slow_hot #c0392b slow_cold #2166ac fast_cold #1a9850}

    # Run name BENCH.CORNER[.SAMPLES] and what signoff sim gets for it
    variable benches [dict create \
        rf {signoff/huallo.toml rf} \
        rin {signoff/huallo.toml rin} \
        rin_temp [list signoff/huallo.toml rin --at temp=[join $temperatures ,]] \
        startup {records/huallo_records.toml startup}]

    # Sources of the simulated circuit, for the stamp
    variable sources {spice xschem layout signoff records benches/rf.sp benches/rin.sp
        benches/startup.sp benches/measure}
}

# Figures

proc curves::nf_db {inoise} {
    variable boltzmann
    variable t0
    variable rs
    datafile::check_number $inoise "inoise"
    set factor [expr {1.0 + $inoise * $inoise / (4.0 * $boltzmann * $t0 * $rs)}]
    return [expr {10.0 * log10($factor)}]
}

proc curves::s11_db {re im} {
    datafile::check_number $re "s11_re"
    datafile::check_number $im "s11_im"
    return [datafile::db [expr {hypot($re, $im)}] "|S11|"]
}

proc curves::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        datafile::fail "$count values are too few for a spread"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create count $count min [tcl::mathfunc::min {*}$values] \
        max [tcl::mathfunc::max {*}$values] mean $mean \
        sigma [expr {sqrt($squares / ($count - 1))}]]
}

# Bins on multiples of width, each holding low <= value < high, with the
# empty bins between the first and the last kept
proc curves::bins {values width} {
    if {!($width > 0)} {
        datafile::fail "bin width $width is not positive"
    }
    set counts [dict create]
    foreach value $values {
        dict incr counts [expr {int(floor($value / $width))}]
    }
    set indices [lsort -integer [dict keys $counts]]
    set rows {}
    for {set k [lindex $indices 0]} {$k <= [lindex $indices end]} {incr k} {
        set count [expr {[dict exists $counts $k] ? [dict get $counts $k] : 0}]
        lappend rows [list [expr {$k * $width}] [expr {($k + 1) * $width}] $count]
    }
    return $rows
}

# Reading a run

proc curves::figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [datafile::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([a-z_][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            datafile::fail "$path line $number is not a figure: $line"
        }
        dict set figures $name [datafile::check_number $value "$path: $name"]
    }
    return $figures
}

proc curves::figure {figures name path} {
    if {![dict exists $figures $name]} {
        datafile::fail "$path prints no $name"
    }
    return [dict get $figures $name]
}

proc curves::point {folder run bench point} {
    set path [file join $folder $run spec $bench $point]
    if {![file isdirectory $path]} {
        datafile::fail "missing run folder $path"
    }
    return $path
}

# Temperature of a run, from signoff's deck
proc curves::temperature {point} {
    set path [file join $point run.sp]
    set found [regexp -all -line -inline {^\.temp\s+(\S+)\s*$} [datafile::read_text $path]]
    if {[llength $found] != 2} {
        datafile::fail "$path holds [expr {[llength $found] / 2}] .temp lines, expected one"
    }
    return [datafile::check_number [lindex $found 1] "$path temperature"]
}

proc curves::rin_ohm {point} {
    set path [file join $point post.log]
    set figures [figures $path]
    set rin [figure $figures rin_ohm $path]
    set ic1_ma [figure $figures ic1_ma $path]

    # The figure must come from this run's own rin.dat
    set table [datafile::read [file join $point rin.dat]]
    set ic1 [lindex [datafile::column $table ic1] end]
    if {abs($ic1 * 1e3 - $ic1_ma) > 1e-5 * abs($ic1_ma)} {
        datafile::fail "$path: ic1_ma $ic1_ma does not match rin.dat's settled ic1 $ic1 A"
    }
    if {!($rin > 0)} {
        datafile::fail "$path: rin_ohm is $rin"
    }
    return $rin
}

# Every value of one row from signoff's values.csv, one a sample
proc curves::sample_values {path row count} {
    set lines [split [string trim [datafile::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        datafile::fail "$path: unexpected header [lindex $lines 0]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            datafile::fail "$path line $number does not parse: $line"
        }
        lassign $fields name where value
        if {$name ne $row} {
            continue
        }
        if {![regexp {^\S+ sample ([1-9][0-9]*)$} $where -> sample]} {
            datafile::fail "$path line $number is not a mismatch sample: $where"
        }
        if {[info exists seen($sample)]} {
            datafile::fail "$path: sample $sample appears twice"
        }
        set seen($sample) 1
        lappend values [datafile::check_number $value "$path line $number"]
    }
    if {[llength $values] != $count} {
        datafile::fail "$path holds [llength $values] samples of $row, expected $count"
    }
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![info exists seen($sample)]} {
            datafile::fail "$path: sample $sample of $row is missing"
        }
    }
    return $values
}

# The rin row's window from the limits file
proc curves::rin_window {path} {
    set text [datafile::read_text $path]
    set starts {}
    foreach entry [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        lappend starts [lindex $entry 0]
    }
    lappend starts [string length $text]
    foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
        set entry [string range $text $start [expr {$stop - 1}]]
        if {[regexp -line {^name = "rin"$} $entry]
                && [regexp -line {^min = ([-+0-9.eE]+)$} $entry -> low]
                && [regexp -line {^max = ([-+0-9.eE]+)$} $entry -> high]} {
            return [list [datafile::check_number $low "$path rin min"] \
                [datafile::check_number $high "$path rin max"]]
        }
    }
    datafile::fail "$path: no rin row with min and max"
}

# Writing

proc curves::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc curves::columns {rows} {
    set lines {}
    foreach row $rows {
        set words {}
        foreach value $row {
            lappend words [format %.8g $value]
        }
        lappend lines [join $words " "]
    }
    return "[join $lines \n]\n"
}

# rf run: gain and S11 over the plotted span, noise figure over the noise
# run's band, and the worst of each in band as the bench reads them
proc curves::rf {point prefix} {
    variable band
    variable span
    set ac [datafile::read [file join $point rf_ac.dat] frequency]
    set noise [datafile::read [file join $point rf_noise.dat] frequency]
    datafile::require $ac s11_re s11_im gain
    datafile::require $noise inoise

    set rows {}
    set shown [datafile::window $ac {*}$span "plotted span"]
    foreach f [datafile::scale $shown] gain [datafile::column $shown gain] \
            re [datafile::column $shown s11_re] im [datafile::column $shown s11_im] {
        lappend rows [list [expr {$f / 1e9}] [datafile::db $gain "gain"] [s11_db $re $im]]
    }
    write $prefix.ac.dat [columns $rows]

    set rows {}
    foreach f [datafile::scale $noise] inoise [datafile::column $noise inoise] {
        lappend rows [list [expr {$f / 1e9}] [nf_db $inoise]]
    }
    write $prefix.noise.dat [columns $rows]

    set in_band [datafile::window $noise {*}$band "noise band"]
    set nf {}
    foreach inoise [datafile::column $in_band inoise] {
        lappend nf [nf_db $inoise]
    }
    set in_band [datafile::window $ac {*}$band "match band"]
    set s11 {}
    set gain {}
    foreach value [datafile::column $in_band gain] \
            re [datafile::column $in_band s11_re] im [datafile::column $in_band s11_im] {
        lappend s11 [s11_db $re $im]
        lappend gain [datafile::db $value "gain"]
    }
    return [dict create nf_db [tcl::mathfunc::max {*}$nf] s11_db [tcl::mathfunc::max {*}$s11] \
        gain_db [tcl::mathfunc::min {*}$gain]]
}

proc curves::histogram {path row count width out} {
    set values [sample_values $path $row $count]
    set stats [stats $values]
    set rows {}
    foreach bin [bins $values $width] {
        lassign $bin low high number
        lappend rows [list $low $high [expr {0.5 * ($low + $high)}] $number]
    }
    write $out [columns $rows]
    return $stats
}

# Runs

proc curves::stamp {} {
    variable sources
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        datafile::fail "git gives no commit: $commit"
    }
    if {[catch {exec git status --porcelain --untracked-files=no -- {*}$sources} changes]} {
        datafile::fail "git status failed: $changes"
    }
    if {$changes ne ""} {
        append commit " with local changes"
    }
    return "make curves, extracted core, signoff sim at commit $commit"
}

proc curves::arguments {run} {
    variable benches
    set words [split $run .]
    lassign $words bench corner samples
    if {[llength $words] < 2 || [llength $words] > 3 || ![dict exists $benches $bench]
            || ![regexp {^[a-z_]+$} $corner] || ($samples ne "" && ![string is digit -strict $samples])} {
        datafile::fail "unknown run $run, expected BENCH.CORNER or BENCH.CORNER.SAMPLES"
    }
    set flags [lassign [dict get $benches $bench] config name]
    return [list $config $name --corner $corner --samples [expr {$samples eq "" ? 0 : $samples}] {*}$flags]
}

# A missed row still exits 1, so the log decides: every run must have
# printed its figures, and nothing else may appear
proc curves::check {run folder} {
    set bench [lindex [arguments $run] 1]
    set log [file join $folder $run.log]
    set text [datafile::read_text $log]
    set status_file [file join $folder $run.status]
    set status [string trim [datafile::read_text $status_file]]
    if {$status ni {0 1}} {
        datafile::fail "signoff sim $run exited with $status; see $log"
    }
    set figure {[a-z_][a-z0-9_]*=[-+]?[0-9.]+([eE][-+]?[0-9]+)?(\.\.[-+]?[0-9.]+([eE][-+]?[0-9]+)?\(sigma [-+0-9.eE]+\))?}
    set summaries 0
    set closed 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp "^$bench \[^:\]+: (.*)\$" $line -> words]} {
            foreach word [split $words ,] {
                if {![regexp "^$figure\$" [string trim $word]]} {
                    datafile::fail "signoff sim $run: a run gave no figures ($line); see $log"
                }
            }
            incr summaries
        } elseif {[regexp {^row \S+, (met|missed): } $line]} {
            continue
        } elseif {[string match "Not a sign-off.*" $line]} {
            incr closed
        } else {
            datafile::fail "signoff sim $run: unexpected line in $log: $line"
        }
    }
    if {$summaries == 0 || $closed != 1} {
        datafile::fail "signoff sim $run did not finish; see $log"
    }
}

proc curves::sim {run folder} {
    set arguments [arguments $run]
    set out [file join $folder $run]
    set log $out.log
    set ::env(PDK) ihp-sg13g2
    set start [clock seconds]
    set status 0
    if {[catch {exec signoff sim {*}$arguments -j 1 --out $out >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            datafile::fail "signoff sim $run did not run: $message"
        }
        set status [lindex $code 2]
    }
    write $out.status "$status\n"
    check $run $folder
    set seconds [expr {[clock seconds] - $start}]
    puts "$run: [lindex [split [datafile::read_text $log] \n] 0] ([expr {$seconds / 60}] min [expr {$seconds % 60}] s)"
}

# Plots

proc curves::gnuplot {folder name script} {
    set path [file join $folder $name.gp]
    write $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        datafile::fail "gnuplot $path failed: $message"
    }
    if {[string trim $message] ne ""} {
        datafile::fail "gnuplot $path: $message"
    }
}

proc curves::header {output stamp {height 400}} {
    return [string map [list @OUTPUT@ $output @STAMP@ $stamp @HEIGHT@ $height] {set terminal pngcairo noenhanced size 640,@HEIGHT@ font "DejaVu Sans,9"
set output "@OUTPUT@"
set label 99 "@STAMP@" at screen 0.99, screen 0.015 right font ",7" textcolor rgb "#707070"
set bmargin 4
set grid lc rgb "#d0d0d0"
set key box opaque
}]
}

proc curves::band_shade {} {
    variable band
    lassign $band low high
    set low [expr {$low / 1e9}]
    set high [expr {$high / 1e9}]
    return [format {set object 1 rect from %g, graph 0 to %g, graph 1 behind fillcolor rgb "#ececec" fillstyle solid 1.0 noborder
set label 1 "band, %g to %g GHz" at %g, graph 0.96 center font ",8"
} $low $high $low $high [expr {0.5 * ($low + $high)}]]
}

proc curves::draw_rf {folder plots pictures stamp} {
    variable corners
    variable colors
    set worst {}
    foreach corner $corners {
        set point [point $folder rf.$corner rf $corner]
        set figures [rf $point [file join $plots rf_$corner]]

        # The bench's own worst-in-band figures must agree with ours
        set log [file join $point post.log]
        set printed [figures $log]
        foreach name {nf_db s11_db gain_db} {
            set theirs [figure $printed $name $log]
            if {abs([dict get $figures $name] - $theirs) > 1e-3} {
                datafile::fail "rf.$corner: $name reads [dict get $figures $name] here and $theirs in $log"
            }
        }
        dict set worst $corner $figures
    }

    foreach {name ylabel column file xrange} {
        nf "Noise figure (dB)" 2 noise {5.0:6.0}
        gain "Gain into the mixer (dB)" 2 ac {4:7}
        s11 "S11 (dB)" 3 ac {4:7}
    } {
        set lines {}
        foreach corner $corners {
            lappend lines [format {"%s" using 1:%d with lines lw 2 lc rgb "%s" title "%s"} \
                [file join $plots rf_$corner.$file.dat] $column [dict get $colors $corner] $corner]
        }
        set output [file join $pictures curve_rf_$name.png]
        gnuplot $plots rf_$name "[header $output $stamp][band_shade]set xrange \[$xrange\]
set xlabel \"Frequency (GHz)\"
set ylabel \"$ylabel\"
set key outside top center horizontal noopaque nobox samplen 2
set offsets 0, 0, graph 0.08, 0
plot [join $lines ", \\\n  "]
"
    }
    return $worst
}

proc curves::draw_rin_temperature {folder plots pictures stamp} {
    variable root
    variable corners
    variable temperatures
    variable colors
    set sweep {}
    foreach temp $temperatures {
        set point [point $folder rin_temp.tt rin [format tt_temp_%.1f $temp]]
        if {[temperature $point] != $temp} {
            datafile::fail "$point ran at [temperature $point] C, expected $temp C"
        }
        lappend sweep [list $temp [rin_ohm $point]]
    }
    write [file join $plots rin_temperature.dat] [columns $sweep]

    set at_corners {}
    set lines [list [format {"%s" using 1:2 with linespoints lw 2 pt 7 ps 0.8 lc rgb "#808080" title "tt, temperature swept"} \
        [file join $plots rin_temperature.dat]]]
    foreach corner $corners {
        set point [point $folder rin.$corner rin $corner]
        set row [list [temperature $point] [rin_ohm $point]]
        lappend at_corners [list $corner {*}$row]
        write [file join $plots rin_$corner.dat] [columns [list $row]]
        lappend lines [format {"%s" using 1:2 with points pt 5 ps 1.4 lc rgb "%s" title "%s"} \
            [file join $plots rin_$corner.dat] [dict get $colors $corner] $corner]
    }

    lassign [rin_window [file join $root signoff huallo.limits.toml]] low high
    set shown [list $low $high]
    foreach row [concat $sweep $at_corners] {
        lappend shown [lindex $row end]
    }
    set bottom [expr {floor([tcl::mathfunc::min {*}$shown] / 5.0) * 5.0 - 5.0}]
    set top [expr {ceil([tcl::mathfunc::max {*}$shown] / 5.0) * 5.0 + 5.0}]
    set output [file join $pictures curve_rin_temperature.png]
    gnuplot $plots rin_temperature "[header $output $stamp]set xrange \[-30:95\]
set yrange \[$bottom:$top\]
set xlabel \"Temperature (C)\"
set ylabel \"Input 1/gm (ohm)\"
set arrow 1 from graph 0, first $low to graph 1, first $low nohead dt 2 lc rgb \"#606060\"
set arrow 2 from graph 0, first $high to graph 1, first $high nohead dt 2 lc rgb \"#606060\"
set label 1 \"window at tt, $low to $high ohm\" at graph 0.02, first [expr {$high + 1}] font \",8\"
set key top right
plot [join $lines ", \\\n  "]
"
    return [list $sweep $at_corners]
}

proc curves::draw_rin_histogram {folder plots pictures stamp} {
    variable root
    variable samples
    variable bin_width
    set run rin.tt.$samples
    set out [file join $plots rin_histogram.dat]
    set stats [histogram [file join $folder $run spec values.csv] rin $samples $bin_width $out]

    lassign [rin_window [file join $root signoff huallo.limits.toml]] low high
    set lowest [expr {min($low, [dict get $stats min]) - 2}]
    set highest [expr {max($high, [dict get $stats max]) + 2}]
    set output [file join $pictures curve_rin_histogram.png]
    set summary [format "%d samples at tt: mean %.2f, sigma %.2f, %.2f to %.2f ohm" \
        [dict get $stats count] [dict get $stats mean] [dict get $stats sigma] \
        [dict get $stats min] [dict get $stats max]]
    gnuplot $plots rin_histogram "[header $output $stamp]set xrange \[$lowest:$highest\]
set yrange \[0:*\]
set offsets 0, 0, graph 0.12, 0
set xlabel \"Input 1/gm (ohm)\"
set ylabel \"Samples per [format %g $bin_width] ohm bin\"
set boxwidth $bin_width absolute
set arrow 1 from first $low, graph 0 to first $low, graph 1 nohead lw 2 dt 2 lc rgb \"#c0392b\"
set arrow 2 from first $high, graph 0 to first $high, graph 1 nohead lw 2 dt 2 lc rgb \"#c0392b\"
set label 1 \"$summary\" at first [expr {$low + 0.4}], graph 0.94 font \",8\"
set key outside top center horizontal noopaque nobox
plot \"$out\" using 3:4 with boxes fillstyle solid 0.6 lc rgb \"#2166ac\" title \"mismatch samples\", \\
  keyentry with lines lw 2 dt 2 lc rgb \"#c0392b\" title \"window $low to $high ohm\"
"
    return $stats
}

proc curves::draw_startup {folder plots pictures stamp} {
    variable startup_corners
    variable colors
    set idd_lines {}
    set ic1_lines {}
    foreach corner $startup_corners {
        set point [point $folder startup.$corner startup $corner]
        set table [datafile::read [file join $point startup.dat] time]
        set rows {}
        foreach t [datafile::scale $table] pd [datafile::column $table pd] \
                idd [datafile::column $table idd] ic1 [datafile::column $table ic1] {
            lappend rows [list [expr {$t * 1e6}] $pd [expr {$idd * 1e3}] [expr {$ic1 * 1e3}]]
        }
        set data [file join $plots startup_$corner.dat]
        write $data [columns $rows]
        set color [dict get $colors $corner]
        lappend idd_lines [format {"%s" using 1:3 with lines lw 2 lc rgb "%s" title "%s"} $data $color $corner]
        lappend ic1_lines [format {"%s" using 1:4 with lines lw 2 lc rgb "%s" title "%s"} $data $color $corner]

        # pd's high stretch, shaded from the first corner's data
        if {![info exists pd_high]} {
            foreach row $rows {
                if {[lindex $row 1] > 0.5} {
                    if {![info exists pd_high]} {
                        set pd_high [list [lindex $row 0] [lindex $row 0]]
                    }
                    lset pd_high 1 [lindex $row 0]
                }
            }
            if {![info exists pd_high]} {
                datafile::fail "[file join $point startup.dat]: pd is never asserted"
            }
        }
    }
    lassign $pd_high pd_on pd_off
    set output [file join $pictures curve_startup.png]
    gnuplot $plots startup "[header $output $stamp 480]set multiplot layout 2,1
set object 1 rect from $pd_on, graph 0 to $pd_off, graph 1 behind fillcolor rgb \"#ececec\" fillstyle solid 1.0 noborder
set label 1 \"pd high\" at [expr {0.5 * ($pd_on + $pd_off)}], graph 0.9 center font \",8\"
set xrange \[0:1\]
set lmargin 10
set rmargin 3
set format x \"\"
set bmargin 0.5
set tmargin 1.5
set ylabel \"Supply current (mA)\"
set key center right
plot [join $idd_lines ", \\\n  "]
unset label 99
set format x \"%g\"
set tmargin 0.5
set bmargin 4
unset label 1
set xlabel \"Time (us)\"
set ylabel \"Q1 current IC1 (mA)\"
plot [join $ic1_lines ", \\\n  "]
unset multiplot
"
}

proc curves::draw {folder doc} {
    variable corners
    set plots [file join $folder plots]
    file mkdir $plots
    set stamp [string trim [datafile::read_text [file join $folder stamp]]]
    if {![string match "make curves, *" $stamp]} {
        datafile::fail "[file join $folder stamp] holds no stamp: $stamp"
    }

    # Into doc only once every plot is drawn
    set pictures [file join $folder pictures]
    file mkdir $pictures
    set worst [draw_rf $folder $plots $pictures $stamp]
    lassign [draw_rin_temperature $folder $plots $pictures $stamp] sweep at_corners
    set stats [draw_rin_histogram $folder $plots $pictures $stamp]
    draw_startup $folder $plots $pictures $stamp
    foreach picture [glob -directory $pictures curve_*.png] {
        file copy -force $picture $doc
    }

    puts $stamp
    puts "Input 1/gm (ohm)"
    foreach row $sweep {
        puts [format "  tt, %4g C: %.2f" {*}$row]
    }
    foreach row $at_corners {
        puts [format "  %s (%g C): %.2f" {*}$row]
    }
    puts [format "  %d samples at tt: %.2f to %.2f, mean %.2f, sigma %.2f" [dict get $stats count] \
        [dict get $stats min] [dict get $stats max] [dict get $stats mean] [dict get $stats sigma]]
    puts "Worst in band: noise figure, S11, gain (dB)"
    foreach corner $corners {
        puts [format "  %-10s %.2f  %.1f  %.1f" $corner {*}[dict values [dict get $worst $corner]]]
    }
}

# Command line

set usage "usage: curves.tcl stamp | sim RUN FOLDER | check RUN FOLDER | rf POINT PREFIX\
    | histogram CSV ROW COUNT WIDTH OUT | draw FOLDER DOC"
set arguments [lrange $argv 1 end]
switch -- [lindex $argv 0]/[llength $arguments] {
    stamp/0 {
        puts [curves::stamp]
    }
    sim/2 {
        curves::sim {*}$arguments
    }
    check/2 {
        curves::check {*}$arguments
    }
    rf/2 {
        datafile::print [curves::rf {*}$arguments]
    }
    histogram/5 {
        lassign $arguments path row count width out
        if {![string is digit -strict $count] || $count < 2} {
            datafile::fail "sample count $count is not a number of 2 or more"
        }
        datafile::check_number $width "bin width"
        datafile::print [curves::histogram $path $row $count $width $out]
    }
    draw/2 {
        curves::draw {*}$arguments
    }
    default {
        datafile::fail $usage
    }
}
exit 0
