# Finger split

# Widest finger drawn, um
set finger_max 5.0

# Return the finger count for a total width
proc finger_count {width} {
    return [expr {int(ceil($width / $::finger_max - 1e-9))}]
}

# Return the width of one finger, on the 5 nm grid
proc finger_width {width} {
    set count [finger_count $width]
    set each [expr {round($width / $count / 0.005) * 0.005}]
    if {abs($each * $count - $width) > 1e-6} {
        error "width $width um does not split into $count fingers on the 5 nm grid"
    }
    return $each
}

# Return one width from the widths dict
proc device_width {widths cell device} {
    if {![dict exists $widths $cell $device]} {
        error "no width for $cell $device"
    }
    return [dict get $widths $cell $device]
}
