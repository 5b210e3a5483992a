package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root readout plot.tcl]

# values.csv rows as signoff writes them; changes are {row,corner value}
proc values {{changes {}} {drop {}}} {
    set text "row,where,value,unit,netlist\ntemp_error,slow,1.5,C,schematic\n"
    foreach temp {-40 -30 -20 -10 0 10 20 30 40 50 60 70 80 90} {
        set tag [string map {- m} $temp]
        foreach corner {tt slow fast} value {0.1 -0.2 0.3} {
            set key own_temp_error_at_$tag,$corner
            if {$key eq $drop} continue
            if {[dict exists $changes $key]} { set value [dict get $changes $key] }
            append text "$key,$value,C,schematic\n"
        }
    }
    return $text
}

test plot_complete {14 temperatures with three corners each} -body {
    set errors [plot::errors [values]]
    list [dict size $errors] [dict get $errors -40 slow] [dict get $errors 90 fast]
} -result {14 -0.2 0.3}

test plot_missing_corner {a temperature without its fast corner fails} -body {
    plot::errors [values {} own_temp_error_at_m10,fast]
} -returnCodes error -match glob -result {*no error at -10 C, fast*}

test plot_garbled {an error that is not a number fails} -body {
    plot::errors [values {own_temp_error_at_20,tt nan}]
} -returnCodes error -match glob -result {*is 'nan'*}

test plot_quoted_where {a quoted where field is read} -body {
    set text [string map {"own_temp_error_at_0,tt," "own_temp_error_at_0,\"tt, nominal\","} [values]]
    dict get [plot::errors $text] 0 tt
} -result 0.1

cleanupTests
