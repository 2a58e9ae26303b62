# Two-tone plot of the model bench's runs: transistor tones and IM3 with the model's lines
#
#   tclsh plots/im3.tcl RECORDS WORK PICTURE   RECORDS holds rec_model.CORNER from make records-twotone
source [file join [file dirname [file normalize [info script]]] .. benches measure datafile.tcl]

set corners {tt slow_hot slow_cold fast_cold}
set colours {tt "#000000" slow_hot "#c0392b" slow_cold "#1f66b0" fast_cold "#17a04a"}
set spacing 100e6
set f1 [expr {5.5e9 - $spacing / 2}]
set f2 [expr {5.5e9 + $spacing / 2}]

# Output tone and the worse IM3 product of one window, in dBV
proc levels {table start end} {
    global f1 f2
    set window [datafile::window $table $start $end "window"]
    set time [datafile::scale $window]
    set rfout [datafile::column $window rfout]
    set tone [expr {0.5 * ([datafile::tone_amplitude $time $rfout $f1] + [datafile::tone_amplitude $time $rfout $f2])}]
    set im3 [expr {max([datafile::tone_amplitude $time $rfout [expr {2 * $f1 - $f2}]],
        [datafile::tone_amplitude $time $rfout [expr {2 * $f2 - $f1}]])}]
    return [list [datafile::db $tone "tone"] [datafile::db $im3 "IM3"]]
}

proc figure {path name} {
    if {![regexp -line "^$name = (\\S+)\$" [datafile::read_text $path] -> value]} {
        datafile::fail "$path holds no $name"
    }
    return [datafile::check_number $value $name]
}

if {[llength $argv] != 3} {
    datafile::fail "usage: im3.tcl RECORDS WORK PICTURE"
}
lassign $argv records work picture
if {[catch {exec git rev-parse --short HEAD} commit]} {
    datafile::fail "git gives no commit: $commit"
}

set data {}
set plots {}
set index 0
foreach corner $corners {
    set folder [file join $records rec_model.$corner spec model $corner]
    set log [file join $folder command.log]
    set level [figure $log transistor_tone_dbm]
    set iip3 [figure $log iip3_dbm]

    # Windows of the model bench's 100 MHz run: two beats before 60 and 110 ns
    set table [datafile::read [file join $folder twotone.dat] time]
    datafile::require $table rfout
    lassign [levels $table 40e-9 60e-9] tone_low im3_low
    lassign [levels $table 90e-9 110e-9] tone_high im3_high
    append data [format "%g %g %g\n%g %g %g\n\n\n" $level $tone_low $im3_low [expr {$level + 6}] $tone_high $im3_high]

    # Model lines from the low level's tone, slopes 1 and 3, meeting at the model's IIP3
    set gain [expr {$tone_low - $level}]
    set colour [dict get $colours $corner]
    lappend plots "'im3.dat' index $index using 1:2 with points pt 7 ps 0.8 lc rgb '$colour' title '$corner, IIP3 [format %.1f $iip3] dBm'"
    lappend plots "'im3.dat' index $index using 1:3 with points pt 5 ps 0.8 lc rgb '$colour' notitle"
    lappend plots "\[-60:$iip3\] x + $gain with lines lc rgb '$colour' notitle"
    lappend plots "\[-60:$iip3\] 3 * x - 2 * $iip3 + $gain with lines dt 2 lc rgb '$colour' notitle"
    incr index
}

file mkdir $work
set channel [open [file join $work im3.dat] w]
puts -nonewline $channel $data
close $channel
set channel [open [file join $work im3.gp] w]
puts $channel "set terminal pngcairo noenhanced size 640,400 font \"DejaVu Sans,9\"
set output \"[file normalize $picture]\"
set label 99 \"make curves-im3, extracted core, signoff sim at commit $commit\" at screen 0.99, screen 0.015 right font \",7\" textcolor rgb \"#707070\"
set bmargin 4
set grid lc rgb \"#d0d0d0\"
set key top left box opaque
set xrange \[-60:0\]
set yrange \[-200:20\]
set xlabel \"Input power per tone (dBm, available from 50 ohm)\"
set ylabel \"Output at rfout per tone (dBV)\"
set label 1 \"tones (dots, solid) and IM3 (squares, dashed): transistors at 100 MHz spacing, lines from the model\" at graph 0.02, graph 0.04 font \",8\"
plot [join $plots {, }]"
close $channel
set here [pwd]
cd $work
set status [catch {exec gnuplot im3.gp 2>@1} message]
cd $here
if {$status || [string trim $message] ne ""} {
    datafile::fail "gnuplot failed: $message"
}
