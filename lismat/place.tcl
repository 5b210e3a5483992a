namespace eval lismat::place {}

# Grid of a pattern name such as centroid3x3, as {rows columns}.
proc lismat::place::grid_of {command pattern} {
    if {![regexp {^centroid([1-9])x([1-9])$} $pattern -> rows columns]} {
        error "$command: unknown pattern '$pattern'; known patterns are centroid<rows>x<columns> with 1 to 9 of each (for example centroid3x3)"
    }
    return [list $rows $columns]
}

# Fill a rows x columns array with the groups of a ratio so that every group
# has its centroid on the array's centre. Units come in pairs mirrored through
# the centre; an odd array has one unpaired centre unit, which the one group
# with an odd count takes. Returns a list of {group row column}, group 0 first
# in the ratio's order.
proc lismat::place::centroid {command rows columns ratio} {
    set units [expr {$rows * $columns}]
    set total [tcl::mathop::+ {*}$ratio]
    if {$total != $units} {
        error "$command: ratio [join $ratio :] has $total units, but a ${rows}x$columns array holds $units"
    }

    set odd {}
    set index 0
    foreach count $ratio {
        if {$count % 2} {
            lappend odd $index
        }
        incr index
    }
    if {[llength $odd] > ($units % 2)} {
        error "$command: ratio [join $ratio :] cannot share one centroid in a ${rows}x$columns array: [llength $odd] groups have an odd unit count, and only [expr {$units % 2}] centre unit is free"
    }

    # pairs ordered from the centre outwards
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_column [expr {$columns - 1 - $column}]
            if {$row * $columns + $column >= $mirror_row * $columns + $mirror_column} {
                continue
            }
            set dy [expr {$row - $centre_row}]
            set dx [expr {$column - $centre_column}]
            set distance [expr {hypot($dx, $dy)}]
            set angle [expr {atan2($dy, $dx)}]
            lappend pairs [list $distance $angle $row $column $mirror_row $mirror_column]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -real -index 0 $pairs]

    set placement {}
    set need {}
    foreach count $ratio {
        lappend need [expr {$count / 2}]
    }
    if {[llength $odd]} {
        lappend placement [list [lindex $odd 0] [expr {int($centre_row)}] [expr {int($centre_column)}]]
    }

    # each pair goes to the group furthest behind its share
    set given [lrepeat [llength $ratio] 0]
    foreach pair $pairs {
        lassign $pair distance angle row column mirror_row mirror_column
        set best -1
        set best_lag 0
        for {set group 0} {$group < [llength $ratio]} {incr group} {
            set want [lindex $need $group]
            if {[lindex $given $group] >= $want} {
                continue
            }
            set lag [expr {1.0 - double([lindex $given $group]) / $want}]
            if {$best < 0 || $lag > $best_lag} {
                set best $group
                set best_lag $lag
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lappend placement [list $best $row $column] [list $best $mirror_row $mirror_column]
    }
    return [lsort -integer -index 0 $placement]
}

# Centroid of every group against the array's centre, in units of the pitch.
# Returns a list of {group count row_offset column_offset}.
proc lismat::place::centroids {rows columns placement} {
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set sums {}
    foreach unit $placement {
        lassign $unit group row column
        if {![dict exists $sums $group]} {
            dict set sums $group {0 0.0 0.0}
        }
        lassign [dict get $sums $group] count row_sum column_sum
        dict set sums $group [list [incr count] [expr {$row_sum + $row}] [expr {$column_sum + $column}]]
    }
    set result {}
    foreach group [lsort -integer [dict keys $sums]] {
        lassign [dict get $sums $group] count row_sum column_sum
        lappend result [list $group $count [expr {$row_sum / $count - $centre_row}] [expr {$column_sum / $count - $centre_column}]]
    }
    return $result
}

# Fails unless every cell of the array holds exactly one unit, the counts
# follow the ratio and every group's centroid lies on the centre.
proc lismat::place::check_centroid {rows columns ratio placement} {
    if {$rows < 1 || $columns < 1} {
        error "check_centroid: array of $rows x $columns"
    }
    set taken {}
    foreach unit $placement {
        if {[llength $unit] != 3} {
            error "check_centroid: garbled unit '$unit'"
        }
        lassign $unit group row column
        foreach value [list $group $row $column] {
            if {![string is integer -strict $value]} {
                error "check_centroid: garbled unit '$unit'"
            }
        }
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            error "check_centroid: unit '$unit' lies outside the ${rows}x$columns array"
        }
        if {[dict exists $taken $row,$column]} {
            error "check_centroid: two units at row $row, column $column"
        }
        dict set taken $row,$column $group
    }
    if {[dict size $taken] != $rows * $columns} {
        error "check_centroid: [dict size $taken] units fill a ${rows}x$columns array"
    }
    foreach entry [centroids $rows $columns $placement] {
        set group [lindex $entry 0]
        if {$group < 0 || $group >= [llength $ratio]} {
            error "check_centroid: group $group is not in ratio [join $ratio :]"
        }
    }
    foreach entry [centroids $rows $columns $placement] {
        lassign $entry group count row_offset column_offset
        if {$count != [lindex $ratio $group]} {
            error "check_centroid: group $group has $count units, ratio [join $ratio :] asks for [lindex $ratio $group]"
        }
        if {abs($row_offset) > 1e-9 || abs($column_offset) > 1e-9} {
            error "check_centroid: group $group has its centroid [format %.3g $row_offset] rows and [format %.3g $column_offset] columns off the centre"
        }
    }
    if {[llength [centroids $rows $columns $placement]] != [llength $ratio]} {
        error "check_centroid: ratio [join $ratio :] has [llength $ratio] groups, the placement has [llength [centroids $rows $columns $placement]]"
    }
    return 1
}

# fails unless every group of a one-row order has its centroid on the row's centre
proc lismat::place::check_row {counts order} {
    set placement {}
    set column 0
    foreach group $order {
        lappend placement [list $group 0 $column]
        incr column
    }
    return [check_centroid 1 [llength $order] $counts $placement]
}
