package provide reorder 1.0

namespace eval reorder {}

# xorshift32, so that an order depends on the seed alone and not on Tcl's rand
proc reorder::generator {seed} {
    if {![string is entier -strict $seed] || $seed < 0} {
        error "reorder: seed '$seed' is not a whole number of zero or more"
    }
    set state [expr {($seed * 2654435761 + 0x9e3779b9) & 0xffffffff}]
    if {$state == 0} {
        set state 1
    }
    return $state
}

proc reorder::draw {stateName count} {
    upvar 1 $stateName state
    set state [expr {$state ^ (($state << 13) & 0xffffffff)}]
    set state [expr {$state ^ ($state >> 17)}]
    set state [expr {$state ^ (($state << 5) & 0xffffffff)}]
    expr {($state * $count) >> 32}
}

proc reorder::shuffle {stateName items} {
    upvar 1 $stateName state
    for {set i [expr {[llength $items] - 1}]} {$i > 0} {incr i -1} {
        set j [draw state [expr {$i + 1}]]
        set item [lindex $items $i]
        lset items $i [lindex $items $j]
        lset items $j $item
    }
    return $items
}

# cards as {kind line lines}
proc reorder::check {text} {
    if {[string trim $text] eq ""} {
        error "reorder: the netlist is empty"
    }
    set cards {}
    set number 0
    set open ""
    set names {}
    foreach line [split $text \n] {
        incr number
        set word [lindex [regexp -inline {\S+} $line] 0]
        if {[string index $word 0] eq "+"} {
            set last [lindex $cards end]
            if {$last eq "" || [lindex $last 0] eq "comment"} {
                error "reorder: line $number: a + line with no card before it"
            }
            lset cards end 2 [linsert [lindex $last 2] end $line]
            continue
        }
        set lower [string tolower $word]
        if {$word eq "" || [string index $word 0] eq "*"} {
            set kind comment
        } elseif {$lower eq ".subckt"} {
            set kind subckt
            set name [string tolower [lindex [regexp -all -inline {\S+} $line] 1]]
            if {$open ne ""} {
                error "reorder: line [lindex $open 1]: .subckt [lindex $open 0] has no .ends"
            }
            if {[dict exists $names $name]} {
                error "reorder: line $number: .subckt $name is defined twice"
            }
            dict set names $name 1
            set open [list $name $number]
        } elseif {$lower eq ".ends"} {
            set kind ends
            if {$open eq ""} {
                error "reorder: line $number: .ends without .subckt"
            }
            set open ""
        } elseif {[string index $word 0] eq "."} {
            set kind dot
        } else {
            set kind element
            if {$open eq ""} {
                error "reorder: line $number: element card $word outside any subcircuit"
            }
        }
        lappend cards [list $kind $number [list $line]]
    }
    if {$open ne ""} {
        error "reorder: line [lindex $open 1]: .subckt [lindex $open 0] has no .ends"
    }
    if {[dict size $names] == 0} {
        error "reorder: the netlist has no .subckt"
    }
    return $cards
}

proc reorder::text {cards} {
    set lines {}
    foreach card $cards {
        lappend lines {*}[lindex $card 2]
    }
    join $lines \n
}

# element card indices of each subcircuit
proc reorder::groups {cards} {
    set groups {}
    set group {}
    set index 0
    foreach card $cards {
        switch [lindex $card 0] {
            ends {
                lappend groups $group
                set group {}
            }
            element {
                lappend group $index
            }
        }
        incr index
    }
    return $groups
}

proc reorder::permute {text seed} {
    set cards [check $text]
    set state [generator $seed]
    set moved $cards
    foreach group [groups $cards] {
        foreach to $group from [shuffle state $group] {
            lset moved $to [lindex $cards $from]
        }
    }
    text $moved
}

# words as {line start end}, without a continuation's + or an inline comment
proc reorder::words {lines} {
    set words {}
    set index 0
    foreach line $lines {
        set from 0
        if {$index > 0} {
            set from [expr {[string first + $line] + 1}]
        }
        foreach span [regexp -all -inline -indices -start $from {\S+} $line] {
            lassign $span start end
            if {[string index $line $start] in {; $}} {
                break
            }
            lappend words [list $index $start $end]
        }
        incr index
    }
    return $words
}

proc reorder::word {lines word} {
    lassign $word index start end
    string range [lindex $lines $index] $start $end
}

# node words of an element card
proc reorder::nodes {lines words} {
    set texts {}
    foreach word $words {
        lappend texts [word $lines $word]
    }
    set name [lindex $texts 0]
    set letter [string toupper [string index $name 0]]
    switch -- $letter {
        R - C - L - D - V - I - B - F - H - W {
            set count 2
        }
        J - Z {
            set count 3
        }
        M - S - T - O {
            set count 4
        }
        E - G {
            foreach text [lrange $texts 1 4] {
                if {[regexp {[=(\{']} $text] || [string tolower $text] eq "poly"} {
                    error "reorder: $name is a behavioural or polynomial source, whose nodes rename does not read"
                }
            }
            set count 4
        }
        Q {
            # Q c b e [s] model [area]: a fifth word that is neither
            # name=value nor a number is the model, so the fourth is a node
            set count 3
            set fifth [lindex $texts 5]
            if {$fifth ne "" && ![string match *=* $fifth] && ![string is double -strict $fifth]} {
                set count 4
            }
        }
        K {
            set count 0
        }
        X - N {
            set end [lsearch -exact [lmap text $texts {string tolower $text}] params:]
            if {$end < 0} {
                set end [llength $texts]
            }
            set count 0
            for {set i [expr {$end - 1}]} {$i > 0} {incr i -1} {
                if {![string match *=* [lindex $texts $i]]} {
                    set count [expr {$i - 1}]
                    break
                }
            }
        }
        default {
            error "reorder: $name: element letter $letter is not one rename reads"
        }
    }
    if {[llength $texts] <= $count} {
        error "reorder: $name has fewer than $count nodes"
    }
    lrange $words 1 $count
}

proc reorder::ports {lines} {
    set ports {}
    foreach word [lrange [words $lines] 2 end] {
        set text [word $lines $word]
        if {[string tolower $text] eq "params:" || [string match *=* $text]} {
            break
        }
        lappend ports [string tolower $text]
    }
    return $ports
}

# pieces to BASE__pN, by subcircuit
# ngspice folds case, so pieces that differ only in case share their N.
proc reorder::rename_map {text seed} {
    set cards [check $text]
    set state [expr {[generator $seed] ^ 0x5bd1e995}]
    if {$state == 0} {
        set state 1
    }
    set map {}
    foreach card $cards {
        lassign $card kind number lines
        switch $kind {
            subckt {
                set name [string tolower [word $lines [lindex [words $lines] 1]]]
                set ports [ports $lines]
                set pieces {}
            }
            element {
                set words [words $lines]
                foreach word [nodes $lines $words] {
                    set node [word $lines $word]
                    set key [string tolower $node]
                    if {[string first __ $node] > 0 && $key ni $ports} {
                        dict lappend pieces $key $node
                    }
                }
            }
            ends {
                set numbers [shuffle state [lsearch -all [dict keys $pieces] *]]
                set names {}
                foreach key [dict keys $pieces] n $numbers {
                    foreach node [lsort -unique [dict get $pieces $key]] {
                        set base [string range $node 0 [expr {[string first __ $node] - 1}]]
                        if {[string tolower ${base}__p$n] in $ports} {
                            error "reorder: .subckt $name has a port ${base}__p$n, the name rename would give $node"
                        }
                        dict set names $node ${base}__p$n
                    }
                }
                dict set map $name $names
            }
        }
    }
    return $map
}

# node words replaced through map, by subcircuit
proc reorder::apply_map {text map} {
    set cards [check $text]
    set names {}
    set index 0
    foreach card $cards {
        lassign $card kind number lines
        switch $kind {
            subckt {
                set name [string tolower [word $lines [lindex [words $lines] 1]]]
                set names {}
                if {[dict exists $map $name]} {
                    set names [dict get $map $name]
                }
            }
            element {
                foreach word [lreverse [nodes $lines [words $lines]]] {
                    set node [word $lines $word]
                    if {[dict exists $names $node]} {
                        lassign $word line start end
                        lset lines $line [string replace [lindex $lines $line] $start $end [dict get $names $node]]
                    }
                }
                lset cards $index 2 $lines
            }
        }
        incr index
    }
    text $cards
}

proc reorder::rename {text seed} {
    apply_map $text [rename_map $text $seed]
}

proc reorder::file {in out mode seed} {
    if {![::file isfile $in]} {
        error "reorder: $in is missing"
    }
    set channel [open $in]
    set text [read $channel]
    close $channel
    switch -- $mode {
        permute {
            set text [permute $text $seed]
        }
        rename {
            set text [permute [rename $text $seed] $seed]
        }
        default {
            error "reorder: mode '$mode' is neither permute nor rename"
        }
    }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
}
