# fresh folder for one suite's calls
proc scratch_folder {suite} {
    global root
    set folder [file join $root build tests $suite]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Run one call in a fresh magic with its own output folder; returns
# {status message files}, where files lists what the call wrote.
proc run_call {name call {kit ihp-sg13g2}} {
    global root scratch magicrc
    set folder [file join $scratch $name]
    file mkdir $folder
    set script [file join $scratch $name.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $root @OUT@ $folder @CALL@ $call] {
        if {[catch {
            source @ROOT@/lismat/lismat.tcl
            lismat::output @OUT@
            @CALL@
        } message]} {
            puts "lismat-result error $message"
            exit 1
        }
        puts "lismat-result ok"
        exit 0
    }]
    close $channel
    set status [catch {exec env PDK=$kit magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1} output]
    set message ""
    regexp -line {^lismat-result (.*)$} $output -> message
    set files [lsort [glob -nocomplain -directory $folder -tails * */*]]
    return [list $status $message $files]
}

proc spice_lines {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

