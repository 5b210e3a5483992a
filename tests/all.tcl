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

# Suites run two at a time (TEST_JOBS sets another count), each in its own
# scratch folder; their outputs are read back in name order.
set jobs 2
if {[info exists env(TEST_JOBS)]} {
    set jobs $env(TEST_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "  FAIL TEST_JOBS is '$jobs', not a count of one or more"
        exit 1
    }
}
set files [lsort [glob -directory $here *.test]]
set outputs {}
set running 0

proc finish {channel file} {
    global outputs running
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr running -1
        return
    }
    dict append outputs $file [read $channel]
}

proc start {file} {
    global outputs running
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    fconfigure $channel -blocking 0
    dict set outputs $file ""
    incr running
    fileevent $channel readable [list finish $channel $file]
}

foreach file $files {
    while {$running >= $jobs} {
        vwait running
    }
    start $file
}
while {$running > 0} {
    vwait running
}

set problems {}
set misses {}
set total 0
foreach file $files {
    set suite [file rootname [file tail $file]]
    set output [dict get $outputs $file]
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
