package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lismat place.tcl]

proc unit_at {placement row column} {
    foreach unit $placement {
        if {[lindex $unit 1] == $row && [lindex $unit 2] == $column} {
            return [lindex $unit 0]
        }
    }
    return -1
}

# swap the groups of two array positions
proc swapped {placement first second} {
    set result {}
    set group_first [unit_at $placement {*}$first]
    set group_second [unit_at $placement {*}$second]
    foreach unit $placement {
        lassign $unit group row column
        if {[list $row $column] eq $first} {
            set group $group_second
        } elseif {[list $row $column] eq $second} {
            set group $group_first
        }
        lappend result [list $group $row $column]
    }
    return $result
}

set client [lismat::place::centroid test 3 3 {1 8}]

test client_centre {the 1x unit of 1:8 sits in the centre} -body {
    unit_at $client 1 1
} -result 0

test client_ring {the eight units of the 8x group surround it} -body {
    lsort -unique [lmap unit $client {
        lassign $unit group row column
        expr {($row == 1 && $column == 1) ? "centre" : $group}
    }]
} -result {1 centre}

test client_centroids {both groups have their centroid on the centre} -body {
    lismat::place::centroids 3 3 $client
} -result {{0 1 0.0 0.0} {1 8 0.0 0.0}}

test client_check {the check passes the client's placement} -body {
    lismat::place::check_centroid 3 3 {1 8} $client
} -result 1

test off_centre_1x {the 1x unit moved to a corner fails} -body {
    lismat::place::check_centroid 3 3 {1 8} [swapped $client {1 1} {0 0}]
} -returnCodes error -match glob -result {*group 0 has its centroid -1 rows and -1 columns off the centre*}

test off_centre_other_order {the same swap named the other way round fails too} -body {
    lismat::place::check_centroid 3 3 {1 8} [swapped $client {0 0} {1 1}]
} -returnCodes error -match glob -result {*group 0 has its centroid*off the centre*}

test off_centre_edge {the 1x unit moved to an edge fails} -body {
    lismat::place::check_centroid 3 3 {1 8} [swapped $client {1 1} {1 2}]
} -returnCodes error -match glob -result {*group 0 has its centroid 0 rows and 1 columns off the centre*}

test two_groups_swapped {two units of two groups swapped off symmetry fail} -body {
    set placement [lismat::place::centroid test 4 4 {8 8}]
    set first {0 0}
    foreach candidate {{0 1} {0 2} {0 3} {1 0}} {
        if {[unit_at $placement {*}$candidate] != [unit_at $placement 0 0]} {
            set second $candidate
            break
        }
    }
    lismat::place::check_centroid 4 4 {8 8} [swapped $placement $first $second]
} -returnCodes error -match glob -result {*centroid*off the centre*}

test missing_unit {a placement with one unit missing fails} -body {
    lismat::place::check_centroid 3 3 {1 8} [lrange $client 0 end-1]
} -returnCodes error -match glob -result {*8 units fill a 3x3 array*}

test doubled_unit {two units on one position fail} -body {
    lismat::place::check_centroid 3 3 {1 8} [lreplace $client end end {1 1 1}]
} -returnCodes error -match glob -result {*two units at row 1, column 1*}

test garbled_unit {a garbled unit fails} -body {
    lismat::place::check_centroid 3 3 {1 8} [lreplace $client 0 0 {0 one 1}]
} -returnCodes error -match glob -result {*garbled unit*}

test empty_placement {an empty placement fails} -body {
    lismat::place::check_centroid 3 3 {1 8} {}
} -returnCodes error -match glob -result {*0 units fill*}

test outside_unit {a unit outside the array fails} -body {
    lismat::place::check_centroid 3 3 {1 8} [lreplace $client 0 0 {0 3 1}]
} -returnCodes error -match glob -result {*outside the 3x3 array*}

test wrong_count {a placement that does not follow the ratio fails} -body {
    lismat::place::check_centroid 3 3 {1 8} [lismat::place::centroid test 3 3 {5 4}]
} -returnCodes error -match glob -result {*group 0 has 5 units, ratio 1:8 asks for 1*}

test ratio_1_7 {1:7 cannot fill a 3x3 array} -body {
    lismat::place::centroid test 3 3 {1 7}
} -returnCodes error -match glob -result {*ratio 1:7 has 8 units, but a 3x3 array holds 9*}

test ratio_odd_groups {three odd groups cannot share a centroid} -body {
    lismat::place::centroid test 3 3 {3 3 3}
} -returnCodes error -match glob -result {*3 groups have an odd unit count*}

test even_array_odd_group {an odd group in an even array is refused} -body {
    lismat::place::centroid test 4 4 {1 15}
} -returnCodes error -match glob -result {*2 groups have an odd unit count, and only 0 centre unit is free*}

test other_ratios {other ratios that fill their array share a centroid} -body {
    set results {}
    foreach {rows columns ratio} {3 3 {2 7} 3 3 {1 4 4} 5 5 {1 24} 4 4 {8 8} 4 4 {2 2 12} 3 5 {1 14}} {
        lappend results [lismat::place::check_centroid $rows $columns $ratio [lismat::place::centroid test $rows $columns $ratio]]
    }
    set results
} -result {1 1 1 1 1 1}

test pattern_names {pattern names give their grids} -body {
    list [lismat::place::grid_of test centroid3x3] [lismat::place::grid_of test centroid5x4]
} -result {{3 3} {5 4}}

test pattern_unknown {an unknown pattern is refused} -body {
    lismat::place::grid_of test nosuch
} -returnCodes error -match glob -result {test: unknown pattern 'nosuch'*}

test pattern_zero {a pattern with no rows is refused} -body {
    lismat::place::grid_of test centroid0x3
} -returnCodes error -match glob -result {test: unknown pattern 'centroid0x3'*}

cleanupTests
