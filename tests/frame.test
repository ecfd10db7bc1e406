# Row frame procedures

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source magic/frame.tcl

set width 16.32
set work [makeDirectory frame_work]

# Write a .mag with or without a magscale line
proc sample_mag {name scale properties} {
    global work
    set path [file join $work $name.mag]
    set file [open $path w]
    puts $file "magic\ntech ihp-sg13g2"
    if {$scale ne ""} {
        puts $file "magscale $scale"
    }
    puts $file "timestamp 0"
    if {$properties} {
        puts $file "<< properties >>\nstring FIXED_BBOX 0 0 1632 378"
    }
    puts $file "<< end >>"
    close $file
    return $path
}

proc hint_line {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return [regexp -all -inline -line {^string MASKHINTS_PSD.*$} $text]
}

test grid-below-half {a value just under half a grid step rounds down} -body {
    grid 0.0024
} -result 0.000

test grid-above-half {a value just over half a grid step rounds up} -body {
    grid 0.0026
} -result 0.005

test hints-plain {hints in 0.01 um units without magscale} -body {
    set path [sample_mag plain "" 1]
    write_psd_hints $path $width
    hint_line $path
} -result [list "string MASKHINTS_PSD -7 -18 1639 18 -7 176 1639 360"]

test hints-magscale {hints follow a magscale of 1 2} -body {
    set path [sample_mag half "1 2" 1]
    write_psd_hints $path $width
    hint_line $path
} -result [list "string MASKHINTS_PSD -14 -36 3278 36 -14 352 3278 720"]

test hints-replace {a second write leaves one hint line} -body {
    set path [sample_mag twice "" 1]
    write_psd_hints $path $width
    write_psd_hints $path $width
    llength [hint_line $path]
} -result 1

test hints-no-properties {a .mag without a properties section fails} -body {
    write_psd_hints [sample_mag bare "" 0] $width
} -returnCodes error -match glob -result "frame: no properties section*"

test hints-missing-file {a missing .mag fails} -body {
    write_psd_hints [file join $work absent.mag] $width
} -returnCodes error -match glob -result "couldn't open*"

cleanupTests
