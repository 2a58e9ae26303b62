# The fitted model against the transistors: gain and noise figure in band
#
# DIR holds the transistor run and DIR/model the same deck on the model.
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set boltzmann 1.380649e-23
set t0 290.0

set options [datafile::options $argv {--spot 1 --rs 1 --band 2} \
    {--spot 5.5e9 --rs 50 --band {5.15e9 5.85e9}}]
set dir [dict get $options dir]
set spot [dict get $options --spot]
set rs [dict get $options --rs]
lassign [dict get $options --band] band_low band_high

proc nf_db {inoise} {
    global boltzmann t0 rs
    return [expr {10.0 * log10(1.0 + $inoise * $inoise / (4.0 * $boltzmann * $t0 * $rs))}]
}

foreach {side folder} [list transistor $dir model [file join $dir model]] {
    set ac($side) [datafile::read [file join $folder model_ac.dat] frequency]
    set noise($side) [datafile::read [file join $folder model_noise.dat] frequency]
    datafile::require $ac($side) gain
    datafile::require $noise($side) inoise
}

# Spot gain, and the largest differences over the band
set gain_db [datafile::db [datafile::value_at $ac(transistor) gain $spot "transistor gain"] "transistor gain"]
set model_gain_db [datafile::db [datafile::value_at $ac(model) gain $spot "model gain"] "model gain"]
set nf_db [nf_db [datafile::value_at $noise(transistor) inoise $spot "transistor noise"]]
set model_nf_db [nf_db [datafile::value_at $noise(model) inoise $spot "model noise"]]

set gain_band_error 0.0
set nf_band_error 0.0
foreach frequency [datafile::scale [datafile::window $ac(transistor) $band_low $band_high "gain band"]] {
    set difference [expr {[datafile::db [datafile::value_at $ac(model) gain $frequency "model gain"] "model gain"]
        - [datafile::db [datafile::value_at $ac(transistor) gain $frequency "transistor gain"] "transistor gain"]}]
    set gain_band_error [expr {max($gain_band_error, abs($difference))}]
}
foreach frequency [datafile::scale [datafile::window $noise(transistor) $band_low $band_high "noise band"]] {
    set difference [expr {[nf_db [datafile::value_at $noise(model) inoise $frequency "model noise"]]
        - [nf_db [datafile::value_at $noise(transistor) inoise $frequency "transistor noise"]]}]
    set nf_band_error [expr {max($nf_band_error, abs($difference))}]
}

datafile::print [list \
    transistor_gain_db $gain_db \
    model_gain_db $model_gain_db \
    gain_error_db [expr {abs($model_gain_db - $gain_db)}] \
    gain_band_error_db $gain_band_error \
    transistor_nf_db $nf_db \
    model_nf_db $model_nf_db \
    nf_error_db [expr {abs($model_nf_db - $nf_db)}] \
    nf_band_error_db $nf_band_error]
