package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests picture]
file delete -force $scratch
file mkdir $scratch

exec klayout -zz -rd path=[file join $scratch small.gds] -r [file join $root tests cases small_layout.py]
file copy [file join $root tests cases garbled_gds.txt] [file join $scratch garbled.gds]

# {status error-line picture-written}
proc picture {gds cell out} {
    global root scratch
    set out [file join $scratch $out]
    set status [catch {exec klayout -zz -rd gds=$gds -rd cell=$cell -rd out=$out -rd commit=0123abc \
        -r [file join $root lismat klayout picture.py] 2>@1} output]
    regexp -line {lismat: error: .*$} $output output
    list $status $output [file exists $out]
}

# width and height from the PNG header
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG"} {
        return "not a PNG"
    }
    binary scan [string range $header 16 23] II width height
    list $width $height
}

test small_drawn {a small cell is drawn to a PNG 1600 px wide} -body {
    lassign [picture [file join $scratch small.gds] small small.png] status output written
    set path [file join $scratch small.png]
    list $status $written [expr {[file size $path] > 0}] [lindex [png_size $path] 0]
} -result {0 1 1 1600}

test missing_gds {a GDS that is not there fails} -body {
    picture [file join $scratch no_such.gds] small missing.png
} -match glob -result {1 {lismat: error: no GDS at */no_such.gds} 0}

test missing_cell {a GDS without the named cell fails} -body {
    picture [file join $scratch small.gds] tsfe missing_cell.png
} -match glob -result {1 {lismat: error: */small.gds holds no cell tsfe} 0}

test garbled_gds {a file that is no GDS fails} -body {
    picture [file join $scratch garbled.gds] small garbled.png
} -match glob -result {1 {lismat: error: cannot read */garbled.gds: *} 0}

cleanupTests
