# Noise figure, match and gain from the small-signal benches
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set boltzmann 1.380649e-23
set t0 290.0
set spot 5.5e9
set hf_range {10e9 30e9}
set buffer_range {0.1e9 30e9}

set options [datafile::options $argv {--rs 1 --band 2} {--rs 50 --band {5.15e9 5.85e9}}]
set dir [dict get $options dir]
set rs [dict get $options --rs]
lassign [dict get $options --band] band_low band_high
if {!($rs > 0)} {
    datafile::fail "source resistance $rs is not positive"
}

set ac [datafile::read [file join $dir rf_ac.dat] frequency]
set noise [datafile::read [file join $dir rf_noise.dat] frequency]
set buffer [datafile::read [file join $dir rf_buf.dat] frequency]
datafile::require $ac s11_re s11_im gain
datafile::require $noise inoise
datafile::require $buffer gain

# Noise figure against a 290 K source
# The bench's source resistor is noiseless and the 290 K source noise is added
# here, because ngspice 45 reads a resistor's instance temp as TNOM plus that
# value and can't hold one resistor at 290 K at every corner.
proc nf_db {inoise} {
    global boltzmann t0 rs
    set factor [expr {1.0 + $inoise * $inoise / (4.0 * $boltzmann * $t0 * $rs)}]
    if {!($factor > 0)} {
        datafile::fail "noise factor $factor from inoise $inoise has no logarithm"
    }
    return [expr {10.0 * log10($factor)}]
}

set in_band [datafile::window $noise $band_low $band_high "noise band"]
set nf {}
foreach value [datafile::column $in_band inoise] {
    lappend nf [nf_db $value]
}
set nf_db [tcl::mathfunc::max {*}$nf]
set nf_spot_db [nf_db [datafile::value_at $noise inoise $spot "noise spot"]]

# Input match
set in_band [datafile::window $ac $band_low $band_high "match band"]
set s11 {}
foreach re [datafile::column $in_band s11_re] im [datafile::column $in_band s11_im] {
    lappend s11 [datafile::db [expr {hypot($re, $im)}] "|S11|"]
}
set s11_db [tcl::mathfunc::max {*}$s11]

# Gain and peaking above the band
set gain {}
foreach value [datafile::column $in_band gain] {
    lappend gain [datafile::db $value "gain"]
}
set gain_db [tcl::mathfunc::min {*}$gain]
set gain_spot_db [datafile::db [datafile::value_at $ac gain $spot "gain spot"] "gain"]

set above [datafile::window $ac {*}$hf_range "peaking range"]
set peak {}
foreach value [datafile::column $above gain] {
    lappend peak [datafile::db $value "gain"]
}
set hf_peak_db [expr {[tcl::mathfunc::max {*}$peak] - $gain_db}]

# Buffer on its own
set buffer_band [datafile::window $buffer $band_low $band_high "buffer band"]
set buffer_gain {}
foreach value [datafile::column $buffer_band gain] {
    lappend buffer_gain [datafile::db $value "buffer gain"]
}
set buffer_wide [datafile::window $buffer {*}$buffer_range "buffer range"]
set buffer_peak {}
foreach value [datafile::column $buffer_wide gain] {
    lappend buffer_peak [datafile::db $value "buffer gain"]
}
set buf_peak_db [expr {[tcl::mathfunc::max {*}$buffer_peak] - [tcl::mathfunc::min {*}$buffer_gain]}]

datafile::print [list \
    nf_db $nf_db \
    nf_5p5_db $nf_spot_db \
    s11_db $s11_db \
    gain_db $gain_db \
    gain_5p5_db $gain_spot_db \
    hf_peak_db $hf_peak_db \
    buf_peak_db $buf_peak_db]
exit 0
