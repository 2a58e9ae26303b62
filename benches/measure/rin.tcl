# Input resistance 1/gm of the common-base device from its settled current
source [file join [file dirname [file normalize [info script]]] datafile.tcl]

set boltzmann 1.380649e-23
set charge 1.602176634e-19
# Forward emission coefficient NF of npn13G2
set emission 1.018

set options [datafile::options $argv {--temp 1} {--temp ""}]
set dir [dict get $options dir]
set temp [dict get $options --temp]
if {$temp eq ""} {
    if {![info exists env(SIGNOFF_TEMP)] || $env(SIGNOFF_TEMP) eq ""} {
        datafile::fail "no temperature: give --temp or set SIGNOFF_TEMP"
    }
    set temp [datafile::check_number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
}
set kelvin [expr {$temp + 273.15}]
if {!($kelvin > 0)} {
    datafile::fail "temperature $temp C is below absolute zero"
}

# The scale is whatever wrdata puts first, because after an op it is a node
set table [datafile::read [file join $dir rin.dat]]
set ic1 [lindex [datafile::column $table ic1] end]
if {!($ic1 > 0)} {
    datafile::fail "rin.dat: settled ic1 is $ic1 A, expected a positive current"
}

set thermal [expr {$boltzmann * $kelvin / $charge}]
datafile::print [list \
    rin_ohm [expr {$emission * $thermal / $ic1}] \
    ic1_ma [expr {$ic1 * 1e3}]]
exit 0
