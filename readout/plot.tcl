# tclsh readout/plot.tcl VALUES.csv DATA
# Writes the calibrated error of the own_temp_error_at_* rows of signoff's
# values.csv as columns temp, tt, slow, fast for readout/temp_error.gp.

namespace eval plot {
    variable corners {tt slow fast}
}

proc plot::fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[string index $line 0] eq "\""} {
            set end [string first "\"" $line 1]
            if {$end < 0} { error "plot: an open quote in '$line'" }
            lappend fields [string range $line 1 [expr {$end - 1}]]
            set line [string range $line [expr {$end + 2}] end]
        } else {
            set end [string first , $line]
            if {$end < 0} {
                lappend fields $line
                break
            }
            lappend fields [string range $line 0 [expr {$end - 1}]]
            set line [string range $line [expr {$end + 1}] end]
        }
    }
    return $fields
}

# {temp {corner error ...} ...}
proc plot::errors {text} {
    variable corners
    set errors [dict create]
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        set fields [fields $line]
        if {![regexp {^own_temp_error_at_(m?)(\d+)$} [lindex $fields 0] -> minus degrees]} continue
        set temp [expr {$minus eq "m" ? -$degrees : $degrees}]
        regexp {^\w*} [lindex $fields 1] corner
        set value [lindex $fields 2]
        if {$corner ni $corners} continue
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "plot: the error at $temp C, $corner, is '$value'"
        }
        dict set errors $temp $corner $value
    }
    if {[dict size $errors] != 14} {
        error "plot: [dict size $errors] of 14 temperatures in the values"
    }
    dict for {temp row} $errors {
        foreach corner $corners {
            if {![dict exists $row $corner]} {
                error "plot: no error at $temp C, $corner"
            }
        }
    }
    return $errors
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh readout/plot.tcl VALUES.csv DATA"
        exit 2
    }
    if {[catch {
        set handle [open [lindex $argv 0]]
        set errors [plot::errors [read $handle]]
        close $handle
        file mkdir [file dirname [lindex $argv 1]]
        set handle [open [lindex $argv 1] w]
        puts $handle "# temp $plot::corners, calibrated error in C, from [lindex $argv 0]"
        foreach temp [lsort -integer [dict keys $errors]] {
            set line $temp
            foreach corner $plot::corners {
                lappend line [dict get $errors $temp $corner]
            }
            puts $handle $line
        }
        close $handle
    } message]} {
        puts stderr $message
        exit 1
    }
}
