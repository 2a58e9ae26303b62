# In-band IIP3 from a two-tone transient, at two input levels
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set options [datafile::options $argv {--tones 2 --low 3 --high 3}]
set dir [dict get $options dir]
lassign [dict get $options --tones] f1 f2
if {!($f1 > 0 && $f2 > $f1)} {
    datafile::fail "tones $f1 and $f2 Hz must be positive and rising"
}
set spacing [expr {$f2 - $f1}]
set im3_low [expr {2.0 * $f1 - $f2}]
set im3_high [expr {2.0 * $f2 - $f1}]

set table [datafile::read [file join $dir twotone.dat] time]
datafile::require $table rfout

# Output tones of one window, IIP3 from the worse IM3 product, and the
# largest amplitude at the half-spacing bins, where no product falls
proc intercept {table start end power_dbm what} {
    global f1 f2 im3_low im3_high spacing
    # Every tone, product and half-spacing bin must fit a whole number of
    # periods in the window, so the beats are even
    set beats [expr {int(floor(($end - $start) * $spacing + 1e-6))}]
    while {$beats > 0} {
        set cycles [expr {$f1 * $beats / $spacing}]
        if {$beats % 2 == 0 && abs($cycles - round($cycles)) < 1e-6 * $cycles} {
            break
        }
        incr beats -1
    }
    if {$beats < 1} {
        datafile::fail "$what window $start to $end s holds no whole period common to $f1 and $f2 Hz and half their spacing"
    }
    set window [datafile::window $table $start [expr {$start + $beats / $spacing}] $what]
    set time [datafile::scale $window]
    set periods [expr {($end - $start) * $f2}]
    if {[llength $time] < 10 * $periods} {
        datafile::fail "$what window has [llength $time] points, fewer than 10 a period"
    }
    set rfout [datafile::column $window rfout]
    set tone1 [datafile::tone_amplitude $time $rfout $f1]
    set tone2 [datafile::tone_amplitude $time $rfout $f2]
    set lower [datafile::tone_amplitude $time $rfout $im3_low]
    set upper [datafile::tone_amplitude $time $rfout $im3_high]
    set floor 0.0
    foreach bin [list [expr {$im3_low - 0.5 * $spacing}] [expr {$f1 - 0.5 * $spacing}] \
            [expr {$f1 + 0.5 * $spacing}] [expr {$f2 + 0.5 * $spacing}] [expr {$im3_high + 0.5 * $spacing}]] {
        set floor [expr {max($floor, [datafile::tone_amplitude $time $rfout $bin])}]
    }
    set fundamental [expr {0.5 * ($tone1 + $tone2)}]
    set im3 [expr {max($lower, $upper)}]
    set ratio_db [datafile::db [expr {$fundamental / $im3}] "$what tone over IM3"]
    return [list [expr {$power_dbm + 0.5 * $ratio_db}] \
        [datafile::db $fundamental "$what tone"] [datafile::db $im3 "$what IM3"] \
        [datafile::db [expr {$im3 / $floor}] "$what IM3 over the half-spacing bins"]]
}

lassign [dict get $options --low] low_start low_end low_dbm
lassign [dict get $options --high] high_start high_end high_dbm
if {!($high_dbm > $low_dbm)} {
    datafile::fail "the high level $high_dbm dBm must lie above the low level $low_dbm dBm"
}
lassign [intercept $table $low_start $low_end $low_dbm "low"] iip3_low tone_low im3_low_db margin_low
lassign [intercept $table $high_start $high_end $high_dbm "high"] iip3 tone_high im3_high_db margin_high

# Tone slope near 1 and IM3 slope near 3 show a weakly nonlinear fit
set step [expr {$high_dbm - $low_dbm}]
datafile::print [list \
    iip3_dbm $iip3 \
    iip3_low_dbm $iip3_low \
    tone_slope [expr {($tone_high - $tone_low) / $step}] \
    im3_slope [expr {($im3_high_db - $im3_low_db) / $step}] \
    im3_margin_db [expr {min($margin_low, $margin_high)}]]
