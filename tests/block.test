package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder block]
foreach file {options draw block} {
    source [file join $root lismat $file.tcl]
}
source [file join $root blocks tsfe monitor_1u.tcl]

proc block_call {name call} {
    run_call $name "lismat::block $call"
}

# a configuration of monitor_1u's sizes with one entry changed or left out
proc config_file {name sizes} {
    global scratch
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts $channel [list set $name $sizes]
    close $channel
    return $path
}

# refusals, before any file is written
test unknown_block {a block with no floorplan is refused by name} -body {
    block_call unknown_block {nosuch -config monitor_1u}
} -result [list 1 "error lismat::block: no block 'nosuch'; the blocks are tsfe" {}]

test no_config {a call without -config is refused} -body {
    block_call no_config tsfe
} -result [list 1 "error lismat::block: option -config is required" {}]

test missing_config {a configuration that is not there is refused, and the known ones named} -body {
    block_call missing_config {tsfe -config monitor_9u}
} -result [list 1 "error lismat::block: no configuration monitor_9u in tsfe; the configurations are monitor_1u" {}]

test garbled_config {a configuration file that Tcl cannot read is refused} -body {
    lassign [block_call garbled_config "tsfe -config [file join $root tests cases garbled_config.tcl]"] status message files
    list $status [string match "error lismat::block: */garbled_config.tcl could not be read as a configuration: *" $message] $files
} -result {1 1 {}}

test odd_config {a configuration of an odd count of words is refused} -body {
    lassign [block_call odd_config "tsfe -config [file join $root tests cases odd_config.tcl]"] status message files
    list $status [string match "error lismat::block: */odd_config.tcl sets odd_config to no list of names and sizes" $message] $files
} -result {1 1 {}}

test missing_size {a configuration without sink_l is refused by name} -body {
    set path [config_file monitor_cut [dict remove $monitor_1u sink_l]]
    block_call missing_size "tsfe -config $path"
} -result [list 1 "error lismat::block: monitor_cut has no sink_l; block tsfe needs them" {}]

test missing_sizes {every size that is missing is named} -body {
    set path [config_file monitor_cut2 [dict remove $monitor_1u a2_load_w rppd_w]]
    block_call missing_sizes "tsfe -config $path"
} -result [list 1 "error lismat::block: monitor_cut2 has no a2_load_w, rppd_w; block tsfe needs them" {}]

test garbled_size {a size that is no number is refused} -body {
    set path [config_file monitor_word [dict replace $monitor_1u source_l twenty]]
    block_call garbled_size "tsfe -config $path"
} -result [list 1 "error lismat::block: monitor_word gives source_l as 'twenty', which is no number" {}]

# routing geometry
test overlap_spacing {a box 0.3 um away is clear, 0.29 um is not} -body {
    set state [dict create obstacles [dict create metal3 [list {0 0 1 1}]] wires {}]
    list [lismat::route::clear $state n metal3 {1.3 0 2 1}] [lismat::route::clear $state n metal3 {1.29 0 2 1}]
} -result {1 0}

test union_order {the union of two boxes is the same in both orders} -body {
    list [lismat::route::union {{0 1 2 3} {-1 2 5 2.5}}] [lismat::route::union {{-1 2 5 2.5} {0 1 2 3}}]
} -result {{-1 1 5 3} {-1 1 5 3}}

test same_net_spacing {a wire of the same net keeps its spacing too} -body {
    set state [dict create obstacles {} wires [dict create metal3 [list {n {0 0 0.4 5}}]]]
    list [lismat::route::clear $state n metal3 {0.6 0 1.0 5}] [lismat::route::clear $state n metal3 {0.7 0 1.1 5}]
} -result {0 1}

test widen_widest {a Metal2 port takes the widest metal under its middle, in either order} -body {
    set labels [dict create DA {metal2 {10 0 10.5 0.4}}]
    set metal {{0 0 40 0.4} {9 -1 11 1}}
    set one [dict create obstacles [dict create metal2 $metal] cells [dict create c [dict create labels $labels]]]
    set two [dict create obstacles [dict create metal2 [lreverse $metal]] cells [dict create c [dict create labels $labels]]]
    list [lismat::route::label [lismat::route::widen $one c] c DA] [lismat::route::label [lismat::route::widen $two c] c DA]
} -result {{metal2 {0 0 40 0.4}} {metal2 {0 0 40 0.4}}}

test widen_elsewhere {metal that misses the label's middle leaves the port as it is} -body {
    set labels [dict create DA {metal2 {10 0 10.5 0.4}}]
    set state [dict create obstacles [dict create metal2 {{11 0 40 0.4}}] cells [dict create c [dict create labels $labels]]]
    lismat::route::label [lismat::route::widen $state c] c DA
} -result {metal2 {10 0 10.5 0.4}}

# the built block: every net that a bench probes is labelled in the top cell
set labels_script [makeFile {
import pya
layout = pya.Layout()
layout.read(path)
cell = layout.cell(name)
if cell is None:
    raise SystemExit("no cell " + name)
texts = set()
for index in layout.layer_indexes():
    for shape in cell.shapes(index).each():
        if shape.is_text():
            texts.add(shape.text.string)
print(" ".join(sorted(texts)))
} labels.py]

proc top_labels {cell} {
    global root labels_script
    set path [file join $root build gds $cell.gds]
    if {![file readable $path]} {
        error "$path is missing; run make tsfe.gds first"
    }
    lindex [split [string trim [exec klayout -zz -rd path=$path -rd name=$cell -r $labels_script 2>@1]] \n] end
}

test probed_labels {the top cell tsfe labels its ports and every probed net} -body {
    set found [top_labels tsfe]
    lmap net {VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK ptat_a ptat_b ctat_b pgate_p pgate_c su_gate a1_bias a2_bias} {
        expr {$net in $found ? $net : "no $net"}
    }
} -result {VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK ptat_a ptat_b ctat_b pgate_p pgate_c su_gate a1_bias a2_bias}

test core_ports {tsfe_core labels every port of its subcircuit} -body {
    set found [top_labels tsfe_core]
    lmap net {VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK ptat_a ptat_b ctat_b pgate_p pgate_c a1_bias a2_bias su_gate} {
        expr {$net in $found ? $net : "no $net"}
    }
} -result {VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK ptat_a ptat_b ctat_b pgate_p pgate_c a1_bias a2_bias su_gate}

removeFile labels.py
cleanupTests
