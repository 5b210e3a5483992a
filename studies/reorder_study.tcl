set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here reorder.tcl]

namespace eval reorderstudy {
    variable variants {permute_1 {permute 1} permute_2 {permute 2} permute_3 {permute 3} rename_4 {rename 4}}
    variable benches {dc startup loop tempsense amp amp_offset}
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    # Figures read off a DC sweep's grid (benches/amp.sp sweeps the servo's
    # target in 5 mV steps): a re-ordering may move them by one step.
    variable grid {a1_out_margin_mv 5 a2_out_margin_mv 5}
    variable running 0
    variable results {}
    variable cache
}

# judging

proc reorderstudy::figures {text} {
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^\s*(?:(?:const|[a-z]+[0-9]+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $text] {
        dict lappend figures $name $value
    }
    return $figures
}

proc reorderstudy::problems {text} {
    set problems {}
    foreach pattern {{^\s*(?:Error|ERROR)\M.*$} {^.*simulation interrupted.*$} {^.*Transient op started.*$}} {
        set line [lindex [regexp -inline -line $pattern $text] 0]
        if {$line ne ""} {
            lappend problems [string range [string trim $line] 0 119]
        }
    }
    return $problems
}

# figures against the rerun's, worst by difference over tolerance; with
# draws true (a mismatch sample, whose random draws follow the element
# order) every figure must be there and a number, at any value
proc reorderstudy::compare {original rerun {draws 0}} {
    variable number
    variable grid
    set failures {}
    set worst {}
    set ratio -1
    dict for {name values} $original {
        set again {}
        if {[dict exists $rerun $name]} {
            set again [dict get $rerun $name]
        }
        set k 0
        foreach value $values {
            set label $name
            if {[llength $values] > 1} {
                set label $name\[$k\]
            }
            set new [lindex $again $k]
            incr k
            if {![regexp $number $value]} {
                continue
            }
            if {$k > [llength $again]} {
                lappend failures "$label is missing"
                continue
            }
            if {![regexp $number $new]} {
                lappend failures "$label is not a number: '$new'"
                continue
            }
            if {$draws} {
                continue
            }
            set difference [expr {abs(double($new) - double($value))}]
            set tolerance [expr {max(1e-3 * abs(double($value)), 1e-3)}]
            if {[dict exists $grid $name]} {
                set tolerance [expr {max($tolerance, [dict get $grid $name])}]
            }
            if {$difference / $tolerance > $ratio} {
                set ratio [expr {$difference / $tolerance}]
                set worst [list $label $difference $tolerance]
            }
            if {$difference > $tolerance} {
                lappend failures [format "%s %s -> %s, past the tolerance %.3g" $label $value $new $tolerance]
            }
        }
    }
    list $failures $worst
}

proc reorderstudy::read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# reasons a point fails, and its worst difference
proc reorderstudy::judge {source copy codes {draws 0}} {
    set reasons {}
    set worst {}
    dict for {log code} $codes {
        if {$code != 0} {
            lappend reasons "$log: exit code $code"
        }
    }
    # A command bench repeats a failed sweep in its own runs and says in
    # command.log whether it failed, so only that log is read for errors
    # there; no run of any bench may use the transient operating point.
    set files [lsort [glob -nocomplain -directory $copy *.log *.err]]
    set read $files
    if {[dict exists $codes command.log]} {
        set read [file join $copy command.log]
    }
    foreach file $read {
        foreach problem [problems [read_text $file]] {
            lappend reasons "[file tail $file]: $problem"
        }
    }
    foreach file $files {
        if {$file ni $read && [regexp -line {^.*Transient op started.*$} [read_text $file] line]} {
            lappend reasons "[file tail $file]: [string trim $line]"
        }
    }
    set ratio -1
    foreach log [dict keys $codes] {
        set original {}
        if {[file exists [file join $source $log]]} {
            set original [figures [read_text [file join $source $log]]]
        }
        set rerun {}
        if {[file exists [file join $copy $log]]} {
            set rerun [figures [read_text [file join $copy $log]]]
        }
        lassign [compare $original $rerun $draws] failures difference
        foreach failure $failures {
            lappend reasons "$log: $failure"
        }
        if {$difference ne "" && [lindex $difference 1] / [lindex $difference 2] > $ratio} {
            set ratio [expr {[lindex $difference 1] / [lindex $difference 2]}]
            set worst $difference
        }
    }
    if {[llength $reasons] > 0} {
        set before {}
        foreach file [lsort [glob -nocomplain -directory $source *.log *.err]] {
            lappend before {*}[problems [read_text $file]]
        }
        if {[llength $before] > 0} {
            lappend reasons "the original run had '[lindex $before 0]'"
        }
    }
    list $reasons $worst
}

# points

proc reorderstudy::points {folder samples} {
    set names [lmap path [glob -nocomplain -types d -directory $folder *] {file tail $path}]
    set corners [lsearch -all -inline -not $names *_sample_*]
    if {[llength $corners] == 0} {
        return [lsort -dictionary $names]
    }
    if {$samples} {
        lappend corners {*}[lsearch -all -inline $names slow_temp_-40_sample_*]
    }
    lsort -dictionary $corners
}

# SIGNOFF_* environment as signoff set it
proc reorderstudy::environment {copy point} {
    set header [file join $copy header.spice]
    if {![file exists $header]} {
        set header [file join $copy run.sp]
    }
    set text [read_text $header]
    set seed ""
    regexp {_sample_([0-9]+)$} $point -> seed
    set values [dict create CORNER [lindex [split $point _] 0] SEED $seed \
        DIR $copy NETLIST [file join $copy cells.spice]]
    if {[file tail $header] eq "header.spice"} {
        dict set values HEADER $header
    }
    foreach {name pattern} {
        PROCESS {cornerMOSlv\.lib\s+mos_(\w+?)(?:_mismatch)?\s*$}
        RES {cornerRES\.lib\s+res_(\w+?)(?:_mismatch)?\s*$}
        CAP {cornerCAP\.lib\s+cap_(\w+?)(?:_mismatch)?\s*$}
        HBT {cornerHBT\.lib\s+hbt_(\w+?)(?:_mismatch)?\s*$}
        TEMP {^\.temp\s+(\S+)}
        VDD {^\.param\s+vdd=(\S+)}
    } {
        if {[regexp -line $pattern $text -> value]} {
            dict set values $name $value
        }
    }
    set environment {}
    dict for {name value} $values {
        lappend environment SIGNOFF_$name=$value
    }
    return $environment
}

# only the inputs are copied, so that a rerun that stops early is never
# judged on the original's outputs
proc reorderstudy::prepare {variant source copy} {
    variable variants
    variable cache
    file delete -force $copy
    file mkdir $copy
    foreach file [glob -nocomplain -directory $source run.sp header.spice] {
        file copy $file $copy
    }
    set text [read_text [file join $source cells.spice]]
    set key $variant\n$text
    if {![info exists cache($key)]} {
        lassign [dict get $variants $variant] mode seed
        switch $mode {
            permute { set cache($key) [reorder::permute $text $seed] }
            rename { set cache($key) [reorder::permute [reorder::rename $text $seed] $seed] }
        }
    }
    set channel [open [file join $copy cells.spice] w]
    puts -nonewline $channel $cache($key)
    close $channel
}

# running

proc reorderstudy::start {point} {
    variable running
    dict with point {}
    incr running
    if {[catch {prepare $variant $source $copy} message]} {
        finish $point [list "reorder: $message"] {}
        return
    }
    set steps {}
    foreach log {run.log command.log post.log} {
        set file [file join $source $log.cmd]
        if {[file exists $file]} {
            set command [string map [list $source $copy] [string trim [read_text $file]]]
            if {[string first /spec/$bench/$name $command] >= 0} {
                finish $point [list "reorder: $log.cmd names the sign-off folder by another path: $command"] {}
                return
            }
            lappend steps $log $command
            set channel [open [file join $copy $log.cmd] w]
            puts $channel $command
            close $channel
        }
    }
    dict set point steps $steps
    dict set point environment [environment $copy $name]
    dict set point codes {}
    step $point
}

proc reorderstudy::step {point} {
    set steps [dict get $point steps]
    if {[llength $steps] == 0} {
        set draws [string match *_sample_* [dict get $point name]]
        if {[catch {judge [dict get $point source] [dict get $point copy] [dict get $point codes] $draws} judged]} {
            finish $point [list "reorder: $judged"] {}
        } else {
            finish $point {*}$judged
        }
        return
    }
    lassign $steps log command
    dict set point steps [lrange $steps 2 end]
    dict set point log $log
    if {[catch {
        set output [open [file join [dict get $point copy] $log] w]
        set pipe [open |[list env {*}[dict get $point environment] bash -c $command < /dev/null 2>@1] r]
    } message]} {
        finish $point [list "reorder: $log: $message"] {}
        return
    }
    fconfigure $pipe -translation binary
    fconfigure $output -translation binary
    fcopy $pipe $output -command [list reorderstudy::ended $point $pipe $output]
}

proc reorderstudy::ended {point pipe output bytes {error ""}} {
    close $output
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set code 1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    dict set point codes [dict get $point log] $code
    if {$code != 0} {
        dict set point steps {}
    }
    step $point
}

proc reorderstudy::finish {point reasons worst} {
    variable running
    variable results
    dict set results [list [dict get $point variant] [dict get $point bench] [dict get $point name]] [list $reasons $worst]
    incr running -1
}

# report

proc reorderstudy::report {} {
    variable results
    set lines {}
    set table {}
    dict for {point result} $results {
        lassign $point variant bench point
        lassign $result reasons worst
        set key [list $variant $bench]
        if {![dict exists $table $key]} {
            dict set table $key {0 0 {} {}}
        }
        lassign [dict get $table $key] run failed largest where
        incr run
        if {[llength $reasons] > 0} {
            incr failed
            set shown [lrange $reasons 0 2]
            if {[llength $reasons] > 3} {
                lappend shown "and [expr {[llength $reasons] - 3}] more"
            }
            lappend lines "$variant $bench $point: [join $shown {; }]"
        }
        if {$worst ne "" && ($largest eq "" || [lindex $worst 1] / [lindex $worst 2] > [lindex $largest 1] / [lindex $largest 2])} {
            set largest $worst
            set where $point
        }
        dict set table $key [list $run $failed $largest $where]
    }
    if {[llength $lines] == 0} {
        lappend lines "no point failed"
    }
    lappend lines "" [format "%-10s %-11s %6s %6s  %-12s %-44s %s" variant bench points failed difference "worst figure" tolerance]
    dict for {key row} $table {
        lassign $key variant bench
        lassign $row run failed largest where
        set difference -
        set figure -
        set tolerance -
        if {$largest ne ""} {
            set difference [format %.3g [lindex $largest 1]]
            set figure "[lindex $largest 0] at $where"
            set tolerance [format %.3g [lindex $largest 2]]
        }
        lappend lines [format "%-10s %-11s %6d %6d  %-12s %-44s %s" $variant $bench $run $failed $difference $figure $tolerance]
    }
    join $lines \n
}

proc reorderstudy::spiceinit {folder root} {
    file mkdir $folder
    set lines {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10}}
    foreach file [lsort [glob -nocomplain -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]] {
        lappend lines "osdi $file"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' )"
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

proc reorderstudy::main {arguments} {
    variable variants
    variable benches
    variable running
    variable results
    global root env
    set options [dict create --jobs 2 --benches $benches --variants [dict keys $variants] --samples yes]
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "reorder: unknown option $option"
        }
        if {[string trim $value] ne ""} {
            dict set options $option $value
        }
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "reorder: JOBS is '$jobs', not a count of one or more"
    }
    foreach variant [dict get $options --variants] {
        if {![dict exists $variants $variant]} {
            error "reorder: no variant $variant (there are [dict keys $variants])"
        }
    }
    set spec [file join $root build signoff tsfe spec]
    if {![file isdirectory $spec]} {
        error "reorder: there is no sign-off build in $spec; run make signoff first"
    }

    set selected {}
    foreach bench [dict get $options --benches] {
        set names [points [file join $spec $bench] [string is true [dict get $options --samples]]]
        if {[llength $names] == 0} {
            error "reorder: $spec/$bench holds no point; run make signoff first"
        }
        dict set selected $bench $names
    }

    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set build [file join $root build reorder]
    spiceinit [file join $build spice] $root
    array set env [list SPICE_USERINIT_DIR [file join $build spice] PDK ihp-sg13g2 TMPDIR /tmp \
        OMP_NUM_THREADS 1 OPENBLAS_NUM_THREADS 1]
    set queue {}
    foreach variant [dict get $options --variants] {
        dict for {bench names} $selected {
            foreach name $names {
                lappend queue [dict create variant $variant bench $bench name $name \
                    source [file join $spec $bench $name] copy [file join $build $variant $bench $name]]
            }
        }
    }
    foreach point $queue {
        dict set results [list [dict get $point variant] [dict get $point bench] [dict get $point name]] {}
    }
    set count [llength [dict get $options --variants]]
    puts "reorder: [llength $queue] points, benches [dict keys $selected], variants [dict get $options --variants], $jobs at a time"

    foreach point $queue {
        while {$running >= $jobs} {
            vwait [namespace current]::running
        }
        start $point
    }
    while {$running > 0} {
        vwait [namespace current]::running
    }

    set text [report]
    set channel [open [file join $build report.txt] w]
    puts $channel $text
    close $channel
    puts $text
    set failed 0
    dict for {point result} $results {
        if {[llength [lindex $result 0]] > 0} {
            incr failed
        }
    }
    puts "reorder: ran [dict size $results] points in $count variants, $failed failed; see [file join $build report.txt]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reorderstudy::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
