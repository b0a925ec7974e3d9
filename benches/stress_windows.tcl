# Stress margin per time window

source [file join [file dirname [file dirname [file normalize [info script]]]] checks stress.tcl]

namespace eval windows {}

# Parse NAME=FROM:TO specs, times in seconds, into a list of {name from to}
proc windows::parse {specs} {
    if {![llength $specs]} {
        error "no window given"
    }
    set result {}
    set names {}
    foreach spec $specs {
        if {![regexp {^([a-z][a-z0-9_]*)=([^:]+):([^:]+)$} $spec -> name from to]} {
            error "window $spec is not NAME=FROM:TO"
        }
        foreach value [list $from $to] {
            if {![string is double -strict $value]} {
                error "window $name: $value is not a time in seconds"
            }
        }
        if {$from >= $to} {
            error "window $name ends before it starts"
        }
        if {$name in $names} {
            error "window $name is given twice"
        }
        lappend names $name
        lappend result [list $name $from $to]
    }
    return $result
}

# Return the waves cut to the points from FROM to TO
proc windows::cut {waves from to} {
    set time [dict get $waves time]
    set first -1
    set last -1
    set index 0
    foreach t $time {
        if {$t >= $from && $t <= $to} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    if {$first < 0} {
        error "no point of the transient lies from $from to $to s"
    }
    set result [dict create]
    dict for {name column} $waves {
        dict set result $name [lrange $column $first $last]
    }
    return $result
}

# Print the least margin and the worst device of each window
proc windows::main {argv} {
    if {[llength $argv] < 4} {
        error "usage: stress_windows.tcl DECK VOLTAGES LIMITS NAME=FROM:TO ..."
    }
    set argv [lassign $argv deck raw limits_path]
    set spans [parse $argv]

    # Read the devices and their node voltages once
    set limits [stress::read_limits $limits_path]
    set devices [stress::devices $deck $limits]
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 2 end] {
            if {$net ne "0" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set waves [stress::read_raw $raw $nets]
    puts "stress windows: [llength $devices] MOS devices, [llength $spans] windows"

    # Judge each window on its own points
    foreach span $spans {
        lassign $span name from to
        set results [stress::margins $devices $limits [cut $waves $from $to]]
        lassign [lindex $results 0] margin device model pair peak limit at terminals
        puts [format "stress_%s_v = %.6g" $name $margin]
        puts [format "stress %s worst: %s (%s, d g s b on %s) |%s| reaches %.4g V against %.4g V at %.4g ns" \
            $name $device $model [join $terminals " "] $pair $peak $limit [expr {$at * 1e9}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {windows::main $argv} message]} {
        puts stderr "stress windows: $message"
        exit 1
    }
}
