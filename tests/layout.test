# Layout helpers

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root layout fingers.tcl]
source [file join $::root layout magtools.tcl]

# Finger split
test fingers-count "widths split into fingers of at most 5 um" -body {
    lmap width {0.42 5.0 5.005 9.0 27.0} {finger_count $width}
} -result {1 1 2 2 6}

test fingers-width "finger width of a split width" -body {
    lmap width {9.0 27.0 2.25} {finger_width $width}
} -result {4.5 4.5 2.25}

test fingers-off-grid "a width that splits off the 5 nm grid fails" -body {
    finger_width 5.013
} -returnCodes error -match glob -result {*does not split*}

# Widths file
test widths-complete "the widths file gives all four stack devices" -body {
    source [file join $::root data widths.tcl]
    lmap device {n0 n1 p1 p0} {string is double -strict [device_width $widths hv_stack $device]}
} -result {1 1 1 1}

test widths-missing "a device missing from the widths file fails" -body {
    device_width {hv_stack {n0 9.0}} hv_stack p0
} -returnCodes error -result {no width for hv_stack p0}

# Reading a saved cell
test rects-read "rectangles come back in um, by layer" -body {
    set path [file join [work_folder layout rects] cell.mag]
    set channel [open $path w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect -100 0 200 40\n<< end >>"
    close $channel
    magtools::layer [magtools::read_rects $path] metal1
} -result {{-0.5 0.0 1.0 0.2}}

test rects-missing "a missing cell file fails" -body {
    magtools::read_rects [file join $::root build no_such_cell.mag]
} -returnCodes error -match glob -result {*is missing}

cleanupTests
