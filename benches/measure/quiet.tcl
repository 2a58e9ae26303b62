# Spectrum and bias drift of the two-tone deck run without tones
#
# Amplitudes at rfout where the IM3 products and the half-spacing bins of
# the tones would fall, over one window of whole beats, and the change of
# Q1's current, lim and rail from the start of that window to its end.
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set options [datafile::options $argv {--tones 2 --window 2}]
set dir [dict get $options dir]
lassign [dict get $options --tones] f1 f2
lassign [dict get $options --window] start end
if {!($f1 > 0 && $f2 > $f1)} {
    datafile::fail "tones $f1 and $f2 Hz must be positive and rising"
}
set spacing [expr {$f2 - $f1}]
set beats [expr {int(floor(($end - $start) * $spacing + 1e-6))}]
if {$beats < 2} {
    datafile::fail "window $start to $end s holds fewer than two beats of $spacing Hz"
}
set beats [expr {$beats - $beats % 2}]

set table [datafile::read [file join $dir twotone.dat] time]
datafile::require $table rfout lim rail ic1
set window [datafile::window $table $start [expr {$start + $beats / $spacing}] "quiet"]
set time [datafile::scale $window]
set rfout [datafile::column $window rfout]

proc dbv {amplitude} {
    return [expr {$amplitude > 0 ? 20.0 * log10($amplitude) : -400.0}]
}

set im3 0.0
foreach frequency [list [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]] {
    set im3 [expr {max($im3, [datafile::tone_amplitude $time $rfout $frequency])}]
}
set floor 0.0
foreach frequency [list [expr {2.0 * $f1 - $f2 - 0.5 * $spacing}] [expr {$f1 - 0.5 * $spacing}] \
        [expr {$f1 + 0.5 * $spacing}] [expr {$f2 + 0.5 * $spacing}] [expr {2.0 * $f2 - $f1 + 0.5 * $spacing}]] {
    set floor [expr {max($floor, [datafile::tone_amplitude $time $rfout $frequency])}]
}

# Drift over the window, end less start
set drift {}
foreach name {ic1 lim rail} {
    set values [datafile::column $window $name]
    dict set drift $name [expr {[lindex $values end] - [lindex $values 0]}]
}
set ic1_start [lindex [datafile::column $window ic1] 0]
if {!($ic1_start > 0)} {
    datafile::fail "Q1's current $ic1_start A at the window's start is not positive"
}

datafile::print [list \
    im3_bins_dbv [dbv $im3] \
    half_spacing_dbv [dbv $floor] \
    ic1_drift_pct [expr {100.0 * [dict get $drift ic1] / $ic1_start}] \
    lim_drift_mv [expr {1e3 * [dict get $drift lim]}] \
    rail_drift_mv [expr {1e3 * [dict get $drift rail]}]]
