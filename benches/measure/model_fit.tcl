# Parameters of the Verilog-A model from the transistor runs at one corner
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set pi [expr {acos(-1.0)}]

# Complex numbers as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cinv {a what} {
    lassign $a ar ai
    set square [expr {$ar * $ar + $ai * $ai}]
    if {!($square > 0)} {
        datafile::fail "$what is zero"
    }
    return [list [expr {$ar / $square}] [expr {-$ai / $square}]]
}

proc cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Admittance of the mixer load, 1 kohm in parallel with 200 fF
proc load_admittance {frequency} {
    global pi
    return [list 1e-3 [expr {2.0 * $pi * $frequency * 200e-15}]]
}

# Second-order band-pass through magnitudes
#
# 1/|H|^2 = a + b x^2 + c / x^2 with x = f / fs is linear in a, b and c,
# and |H| = av / |1 + j q (f / f0 - f0 / f)| gives av, f0 and q from them.
# Each row is weighted by |H|^2, so the residual is the relative error.
proc bandpass_fit {frequencies magnitudes scale} {
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $magnitudes]} {
        datafile::fail "the band-pass fit needs three or more frequencies with a magnitude each"
    }
    for {set i 0} {$i < 3} {incr i} {
        for {set k 0} {$k < 4} {incr k} {
            set normal($i,$k) 0.0
        }
    }
    foreach frequency $frequencies magnitude $magnitudes {
        if {!($frequency > 0 && $magnitude > 0)} {
            datafile::fail "band-pass point $frequency Hz, $magnitude must both be positive"
        }
        set x2 [expr {($frequency / $scale) ** 2}]
        set weight [expr {$magnitude ** 2}]
        set row [list $weight [expr {$weight * $x2}] [expr {$weight / $x2}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            for {set k 0} {$k < 4} {incr k} {
                set normal($i,$k) [expr {$normal($i,$k) + [lindex $row $i] * [lindex $row $k]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set i 0} {$i < 3} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < 3} {incr r} {
            if {abs($normal($r,$i)) > abs($normal($pivot,$i))} {
                set pivot $r
            }
        }
        for {set k 0} {$k < 4} {incr k} {
            set swap $normal($i,$k)
            set normal($i,$k) $normal($pivot,$k)
            set normal($pivot,$k) $swap
        }
        if {abs($normal($i,$i)) < 1e-12 * abs($normal(0,0))} {
            datafile::fail "the band-pass fit is singular: the points do not span the band"
        }
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $i} continue
            set factor [expr {$normal($r,$i) / $normal($i,$i)}]
            for {set k $i} {$k < 4} {incr k} {
                set normal($r,$k) [expr {$normal($r,$k) - $factor * $normal($i,$k)}]
            }
        }
    }
    set a [expr {$normal(0,3) / $normal(0,0)}]
    set b [expr {$normal(1,3) / $normal(1,1)}]
    set c [expr {$normal(2,3) / $normal(2,2)}]

    if {!($b > 0 && $c > 0)} {
        datafile::fail "the gain has no band-pass shape (b $b, c $c)"
    }
    set inverse_square [expr {$a + 2.0 * sqrt($b * $c)}]
    if {!($inverse_square > 0)} {
        datafile::fail "the band-pass fit gives no peak gain ($inverse_square)"
    }
    set av [expr {1.0 / sqrt($inverse_square)}]
    set f0 [expr {$scale * ($c / $b) ** 0.25}]
    set q [expr {sqrt(sqrt($b * $c)) * $av}]
    return [list $av $f0 $q]
}

proc bandpass {av f0 q frequency} {
    set detune [expr {$q * ($frequency / $f0 - $f0 / $frequency)}]
    return [expr {$av / sqrt(1.0 + $detune * $detune)}]
}

# Per-tone EMF amplitude of an available power from rs
proc emf_amplitude {power_dbm rs} {
    return [expr {2.0 * sqrt(2.0 * $rs * 1e-3 * 10 ** ($power_dbm / 10.0))}]
}

if {[info exists argv0] && [file tail $argv0] eq "model_fit.tcl"} {
    set options [datafile::options $argv {--iip3 1 --spot 1 --rs 1 --band 2} \
        {--spot 5.5e9 --rs 50 --band {5.15e9 5.85e9}}]
    set dir [dict get $options dir]
    set spot [dict get $options --spot]
    set rs [dict get $options --rs]
    lassign [dict get $options --band] band_low band_high

    set ac [datafile::read [file join $dir model_ac.dat] frequency]
    set zo [datafile::read [file join $dir model_zo.dat] frequency]
    set noise [datafile::read [file join $dir model_noise.dat] frequency]
    datafile::require $ac zin_re zin_im h_re h_im t_re t_im
    datafile::require $zo zo_re zo_im
    datafile::require $noise inoise
    if {![regexp -line {^rfout_dc\s*=\s*(\S+)\s*$} [datafile::read_text [file join $dir model_op.txt]] -> rfout_dc]} {
        datafile::fail "no rfout_dc in [file join $dir model_op.txt]"
    }
    datafile::check_number $rfout_dc "rfout_dc"

    # Input at the spot: rin in series with lin
    set zin [list [datafile::value_at $ac zin_re $spot "zin"] [datafile::value_at $ac zin_im $spot "zin"]]
    set rin [lindex $zin 0]
    set lin [expr {[lindex $zin 1] / (2.0 * $pi * $spot)}]
    if {!($rin > 0 && $lin > 0)} {
        datafile::fail "input impedance $rin + j[lindex $zin 1] ohm is not resistive and inductive"
    }

    # Output resistance, the mixer load taken off
    set zo_spot [list [datafile::value_at $zo zo_re $spot "zout"] [datafile::value_at $zo zo_im $spot "zout"]]
    set yout [cinv $zo_spot "output impedance"]
    lassign [load_admittance $spot] gl bl
    set zout [cinv [list [expr {[lindex $yout 0] - $gl}] [expr {[lindex $yout 1] - $bl}]] "output admittance"]
    set rout [lindex $zout 0]
    if {!($rout > 0)} {
        datafile::fail "output resistance $rout ohm is not positive"
    }

    # Open-circuit gain from rfin behind rout, in band
    set band [datafile::window $ac $band_low $band_high "fit band"]
    set frequencies [datafile::scale $band]
    set magnitudes {}
    foreach frequency $frequencies re [datafile::column $band h_re] im [datafile::column $band h_im] {
        lassign [load_admittance $frequency] gl bl
        set open [cmul [list $re $im] [list [expr {1.0 + $rout * $gl}] [expr {$rout * $bl}]]]
        lappend magnitudes [cabs $open]
    }
    lassign [bandpass_fit $frequencies $magnitudes $spot] av f0 q
    set fit_error 0.0
    foreach frequency $frequencies magnitude $magnitudes {
        set error [expr {abs([datafile::db [expr {[bandpass $av $f0 $q $frequency] / $magnitude}] "fit over gain"])}]
        set fit_error [expr {max($fit_error, $error)}]
    }

    # Intercept and noise moved from the source's EMF to rfin
    set transfer [cabs [list [datafile::value_at $ac t_re $spot "rfin over EMF"] [datafile::value_at $ac t_im $spot "rfin over EMF"]]]
    set vip3 [expr {[emf_amplitude [dict get $options --iip3] $rs] * $transfer}]
    set vn [expr {[datafile::value_at $noise inoise $spot "input noise"] * $transfer}]
    if {!($transfer > 0 && $vn > 0)} {
        datafile::fail "rfin over EMF $transfer and input noise $vn V/sqrt(Hz) must be positive"
    }

    set parameters [format "rin=%.6g lin=%.6g av=%.6g f0=%.6g q=%.6g rout=%.6g vout_dc=%.6g vip3=%.6g vn=%.6g" \
        $rin $lin $av $f0 $q $rout $rfout_dc $vip3 $vn]
    set channel [open [file join $dir huallo_fit.spice] w]
    puts $channel "* Huallo as its fitted model, written by model_fit.tcl"
    puts $channel ".subckt huallo rfin rfout pd vdd vss"
    puts $channel "n1 rfin rfout vss huallo_fit"
    puts $channel ".model huallo_fit huallo_lna $parameters"
    puts $channel ".ends huallo"
    close $channel

    datafile::print [list \
        fit_rin_ohm $rin \
        fit_lin_nh [expr {$lin * 1e9}] \
        fit_av $av \
        fit_f0_ghz [expr {$f0 * 1e-9}] \
        fit_q $q \
        fit_rout_ohm $rout \
        fit_vip3_mv [expr {$vip3 * 1e3}] \
        fit_vn_nv [expr {$vn * 1e9}] \
        fit_error_db $fit_error]
}
