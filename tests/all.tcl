# tclsh tests/all.tcl: every *.test suite in its own tclsh. A failing case
# passes the run only while signoff/pending lists it as tests:SUITE:CASE.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set listed {}
set channel [open [file join $root signoff pending]]
foreach line [split [read $channel] \n] {
    if {[regexp {^tests:([^:\s]+):(\S+)\s} $line -> suite case]} {
        dict set listed $suite:$case 1
    }
}
close $channel

set problems {}
set misses {}
set total 0
foreach file [lsort [glob -directory $here *.test]] {
    set suite [file rootname [file tail $file]]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count passed skipped failed]} {
        lappend problems "$suite: no tcltest summary (the suite crashed)"
        continue
    }
    incr total $count
    if {$skipped > 0} {
        lappend problems "$suite: $skipped cases skipped"
    }
    set names [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set failing {}
    foreach {line name} $names {
        lappend failing $name
    }
    if {[llength $failing] != $failed} {
        lappend problems "$suite: $failed failures counted, [llength $failing] named"
    }
    foreach name $failing {
        if {[dict exists $listed $suite:$name]} {
            lappend misses "tests:$suite:$name"
        } else {
            lappend problems "$suite: $name failed"
        }
    }
    foreach key [dict keys $listed $suite:*] {
        if {[lsearch -exact $failing [lindex [split $key :] 1]] < 0} {
            lappend problems "tests:$key is listed in signoff/pending but passes or does not exist; remove the row"
        }
    }
}

puts "tests: $total cases, [llength $misses] listed misses, [llength $problems] problems"
foreach miss $misses {
    puts "  listed miss: $miss"
}
foreach problem $problems {
    puts "  FAIL $problem"
}
if {$total == 0} {
    puts "  FAIL no test case ran"
    exit 1
}
exit [expr {[llength $problems] > 0}]
