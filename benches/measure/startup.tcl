# Idle point, power-down current and start-up from the short transient without tones
source [file join [file dirname [file normalize [info script]]] bias.tcl]

set options [datafile::options $argv {--ramp 1 --idle 2 --pdoff 2 --release 1 --end 1}]
set dir [dict get $options dir]
set ramp [dict get $options --ramp]
lassign [dict get $options --idle] idle_start idle_end
lassign [dict get $options --pdoff] pdoff_start pdoff_end
set release [dict get $options --release]
set end [dict get $options --end]

set table [datafile::read [file join $dir startup.dat] time]
datafile::require $table vdd idd ic1 rfout vcb2 vcb3
if {!($ramp < $idle_start)} {
    datafile::fail "the ramp at $ramp s must come before the idle window at $idle_start s"
}
if {!($release < $end)} {
    datafile::fail "the release at $release s must come before the end at $end s"
}

set idle [bias::idle $table $idle_start $idle_end]
set idd_pd_ua [expr {1e6 * [bias::mean_over $table idd $pdoff_start $pdoff_end "power-down"]}]
lassign [bias::startup $table $ramp $idle_end [dict get $idle ic1] $release $end] startup_ramp startup_release

datafile::print [list \
    power_mw [dict get $idle power_mw] \
    vcb2_idle_v [dict get $idle vcb2] \
    vcb3_idle_v [dict get $idle vcb3] \
    rfout_idle_v [dict get $idle rfout] \
    idd_pd_ua $idd_pd_ua \
    startup_ramp_us [expr {1e6 * $startup_ramp}] \
    startup_release_us [expr {1e6 * $startup_release}] \
    startup_us [expr {1e6 * max($startup_ramp, $startup_release)}]]
exit 0
