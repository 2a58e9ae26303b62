# Orphaned npn13G2 terminals in Magic's resistance extraction of each block
#
#   tclsh layout/orphans.tcl RUN_FOLDER BLOCK ...
#
# RUN_FOLDER is the --out folder of 'signoff extract ... -D parasitics=rc',
# which keeps each block's log in cells/BLOCK/rc/extract.log. A net with no
# label has its npn13G2 terminals hung on an arbitrary node, and Magic says so.

source [file join [file dirname [file normalize [info script]]] .. benches measure datafile.tcl]

if {[llength $argv] < 2} {
    datafile::fail "usage: orphans.tcl RUN_FOLDER BLOCK ..."
}
set folder [lindex $argv 0]
set found 0
foreach block [lrange $argv 1 end] {
    set log [datafile::read_text [file join $folder cells $block rc extract.log]]
    if {![regexp -line {^SCRIPT FINISHED} $log]} {
        datafile::fail "$block: the extraction log does not end its script"
    }
    set orphans [regexp -all -inline -line {^Warning:\s+Orphaned node .*$} $log]
    foreach line $orphans {
        puts stderr "$block: $line"
    }
    puts "$block: [llength $orphans] orphaned nodes"
    incr found [llength $orphans]
}
if {$found > 0} {
    datafile::fail "$found orphaned nodes: label the nets where their npn13G2 arrays meet them"
}
exit 0
