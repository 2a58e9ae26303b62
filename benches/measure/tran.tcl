# Power, ripple, start-up, tone gain and device voltages from the whole-circuit transient
source [file join [file dirname [file normalize [info script]]] bias.tcl]

set options [datafile::options $argv \
    {--ramp 1 --idle 2 --ripple 2 --pdoff 2 --release 1 --tone 3}]
set dir [dict get $options dir]
set ramp [dict get $options --ramp]
lassign [dict get $options --idle] idle_start idle_end
lassign [dict get $options --ripple] ripple_start ripple_end
lassign [dict get $options --pdoff] pdoff_start pdoff_end
set release [dict get $options --release]
lassign [dict get $options --tone] tone_start tone_end tone_frequency

set table [datafile::read [file join $dir tran.dat] time]
datafile::require $table vdd idd pd ic1 rfout src vcb2 vcb3
set vce_names [lsearch -all -inline -glob [dict get $table names] vce_*]
if {[llength $vce_names] == 0} {
    datafile::fail "tran.dat: no vce_* columns"
}

proc peak_to_peak {table name start end what} {
    set values [datafile::column [datafile::window $table $start $end $what] $name]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Idle bias and power
set idle [bias::idle $table $idle_start $idle_end]
set power_mw [dict get $idle power_mw]
set vcb2_idle [dict get $idle vcb2]
set vcb3_idle [dict get $idle vcb3]
set rfout_idle [dict get $idle rfout]
set ic1_idle [dict get $idle ic1]

# Ripple after the kick
set span [expr {$ripple_end - $ripple_start}]
datafile::window $table $ripple_start $ripple_end "ripple"
set ripple_mv [expr {1e3 * [peak_to_peak $table rfout \
    [expr {$ripple_start + 0.5 * $span}] $ripple_end "ripple"]}]
set first_quarter [peak_to_peak $table rfout $ripple_start [expr {$ripple_start + 0.25 * $span}] "ripple"]
set last_quarter [peak_to_peak $table rfout [expr {$ripple_end - 0.25 * $span}] $ripple_end "ripple"]
if {!($first_quarter > 0)} {
    datafile::fail "rfout is flat over the first quarter of the ripple window, so no decay can be read"
}
set ripple_decay [expr {$last_quarter / $first_quarter}]

# Power-down current
set idd_pd_ua [expr {1e6 * [bias::mean_over $table idd $pdoff_start $pdoff_end "power-down"]}]

if {!($ramp < $idle_start)} {
    datafile::fail "the ramp at $ramp s must come before the idle window at $idle_start s"
}
if {!($release < $tone_start)} {
    datafile::fail "the release at $release s must come before the tone window at $tone_start s"
}
lassign [bias::startup $table $ramp $idle_end $ic1_idle $release $tone_start] startup_ramp startup_release
set settle [expr {max($startup_ramp, $startup_release)}]
set startup_us [expr {1e6 * $settle}]

if {!($tone_frequency > 0)} {
    datafile::fail "tone frequency $tone_frequency is not positive"
}
set periods [expr {int(floor(($tone_end - $tone_start) * $tone_frequency + 1e-6))}]
if {$periods < 1} {
    datafile::fail "tone window $tone_start to $tone_end s holds no whole period at $tone_frequency Hz"
}
set tone [datafile::window $table $tone_start [expr {$tone_start + $periods / $tone_frequency}] "tone"]
set time [datafile::scale $tone]
if {[llength $time] < 10 * $periods} {
    datafile::fail "tone window has [llength $time] points for $periods periods, fewer than 10 a period"
}
set out_amplitude [datafile::tone_amplitude $time [datafile::column $tone rfout] $tone_frequency]
set source_amplitude [datafile::tone_amplitude $time [datafile::column $tone src] $tone_frequency]
if {!($source_amplitude > 0)} {
    datafile::fail "src holds no tone at $tone_frequency Hz in the tone window"
}
set gain_db [datafile::db [expr {$out_amplitude / (0.5 * $source_amplitude)}] "tone gain"]

# Collector-emitter voltages, biased and otherwise
#
# A sample is biased once pd is low and the start-up time has passed since
# the ramp or the latest release. IC1 itself can't mark it, because it swings
# with a large tone and settles before Q2 and Q3 do.
set started $ramp
set was_high 0
set biased {}
foreach t [datafile::scale $table] level [datafile::column $table pd] {
    set high [expr {$level >= 0.3}]
    if {$was_high && !$high} {
        set started $t
    }
    set was_high $high
    lappend biased [expr {!$high && $t >= $started + $settle}]
}
set on_max ""
set off_max ""
set devices {}
foreach name $vce_names {
    set device_max ""
    foreach value [datafile::column $table $name] on $biased {
        if {$on} {
            if {$on_max eq "" || $value > $on_max} {
                set on_max $value
            }
            if {$device_max eq "" || $value > $device_max} {
                set device_max $value
            }
        } elseif {$off_max eq "" || $value > $off_max} {
            set off_max $value
        }
    }
    lappend devices [string map {vce_ vce_on_} $name]_v $device_max
}
if {$on_max eq ""} {
    datafile::fail "tran.dat has no biased samples for vce_on_max_v"
}
if {$off_max eq ""} {
    datafile::fail "tran.dat has no start-up or power-down samples for vce_off_max_v"
}

datafile::print [concat [list \
    power_mw $power_mw \
    vcb2_idle_v $vcb2_idle \
    vcb3_idle_v $vcb3_idle \
    rfout_idle_v $rfout_idle \
    ripple_mv $ripple_mv \
    ripple_decay $ripple_decay \
    idd_pd_ua $idd_pd_ua \
    startup_ramp_us [expr {1e6 * $startup_ramp}] \
    startup_release_us [expr {1e6 * $startup_release}] \
    startup_us $startup_us \
    gain_db $gain_db \
    vce_max_v [expr {max($on_max, $off_max)}] \
    vce_on_max_v $on_max \
    vce_off_max_v $off_max] $devices]
exit 0
