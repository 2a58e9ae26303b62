# Stability factor mu from two-port S-parameters, power-down low and high
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set range {0.1e9 30e9}
set options [datafile::options $argv {}]
set dir [dict get $options dir]

# mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
proc mu {s11r s11i s12r s12i s21r s21i s22r s22i} {
    set productr [expr {$s12r * $s21r - $s12i * $s21i}]
    set producti [expr {$s12r * $s21i + $s12i * $s21r}]
    set deltar [expr {$s11r * $s22r - $s11i * $s22i - $productr}]
    set deltai [expr {$s11r * $s22i + $s11i * $s22r - $producti}]
    set termr [expr {$s22r - ($deltar * $s11r + $deltai * $s11i)}]
    set termi [expr {$s22i - ($deltai * $s11r - $deltar * $s11i)}]
    set denominator [expr {hypot($termr, $termi) + hypot($productr, $producti)}]
    if {$denominator == 0} {
        return ""
    }
    return [expr {(1.0 - $s11r * $s11r - $s11i * $s11i) / $denominator}]
}

set names {s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im}
set figures {}
set frequencies {}
set worst ""
foreach state {pdlow pdhigh} {
    set table [datafile::read [file join $dir stab_$state.dat] frequency]
    datafile::require $table {*}$names
    set table [datafile::window $table {*}$range "stability range"]

    set columns {}
    foreach name $names {
        lappend columns [datafile::column $table $name]
    }
    set smallest ""
    foreach frequency [datafile::scale $table] \
            s11r [lindex $columns 0] s11i [lindex $columns 1] \
            s12r [lindex $columns 2] s12i [lindex $columns 3] \
            s21r [lindex $columns 4] s21i [lindex $columns 5] \
            s22r [lindex $columns 6] s22i [lindex $columns 7] {
        set value [mu $s11r $s11i $s12r $s12i $s21r $s21i $s22r $s22i]
        if {$value eq ""} {
            datafile::fail "stab_$state.dat: mu is undefined at $frequency Hz (zero denominator)"
        }
        if {$smallest eq "" || $value < $smallest} {
            set smallest $value
            set smallest_at $frequency
        }
    }
    lappend figures mu_min_$state $smallest
    lappend frequencies mu_min_${state}_freq_ghz [expr {$smallest_at / 1e9}]
    if {$worst eq "" || $smallest < $worst} {
        set worst $smallest
        set worst_at $smallest_at
    }
}

# The worse state's minimum and where it lies, then each state's
datafile::print [concat [list mu_min $worst] $figures [list mu_min_freq_ghz [expr {$worst_at / 1e9}]] $frequencies]
exit 0
