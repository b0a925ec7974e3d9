#!/usr/bin/env tclsh
# Device stress check

namespace eval stress {
    # Terminal pairs and the rating that bounds each
    variable pairs {
        g s gate_v  g d gate_v  g b gate_v
        d s drain_v d b drain_v
        s b bulk_v
    }

    # Kit devices left unjudged, by kind; every other kit device is a MOS device or unknown
    variable unjudged {
        resistor {^sky130_fd_pr__res_}
        mim {^sky130_fd_pr__cap_mim_}
        vpp {^sky130_fd_pr__cap_vpp_}
        diode {^sky130_fd_pr__(esd_rf_)?diode_ ^sky130_fd_pr__nwdiode}
        inductor {^sky130_fd_pr__ind_ ^sky130_fd_pr__rf_test_coil}
    }

    # MOS devices, varactors and rf devices included
    variable mos {fet|^sky130_fd_pr__cap_var}
}

# Return the kind of an unjudged kit device, or "" for any other model
proc stress::unjudged_kind {model} {
    variable unjudged
    dict for {kind patterns} $unjudged {
        foreach pattern $patterns {
            if {[regexp $pattern $model]} {
                return $kind
            }
        }
    }
    return ""
}

# Read the rated voltages: a dict of model -> {gate_v drain_v bulk_v}
proc stress::read_limits {path} {
    if {![file exists $path]} {
        error "no stress limits file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set limits [dict create]
    set header {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line "\t"]
        if {![llength $header]} {
            set header $fields
            if {$header ne {model gate_v drain_v bulk_v}} {
                error "$path: the header is not model, gate_v, drain_v, bulk_v"
            }
            continue
        }
        if {[llength $fields] != 4} {
            error "$path: a row has [llength $fields] fields: $line"
        }
        lassign $fields model gate drain bulk
        foreach value [list $gate $drain $bulk] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $model has a rating that is not a positive number: $line"
            }
        }
        dict set limits [string tolower $model] [dict create gate_v $gate drain_v $drain bulk_v $bulk]
    }
    if {![dict size $limits]} {
        error "$path rates no device"
    }
    return $limits
}

# Read a deck and its includes as cards: continuation lines joined, comments and control blocks dropped
proc stress::read_cards {path {seen {}}} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    if {[file normalize $path] in $seen} {
        return {}
    }
    lappend seen [file normalize $path]
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set cards {}
    set control 0
    set first 1
    foreach line $lines {
        # The first line of a top deck is its title
        if {$first} {
            set first 0
            if {[llength $seen] == 1 && [string index [string trim $line] 0] ne "."} continue
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[;$]\s.*$} $line "" line
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".control"} {
            set control 1
            continue
        }
        if {$word eq ".endc"} {
            set control 0
            continue
        }
        if {$control} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path: a continuation line opens the file"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        if {$word in {.include .inc .lib}} {
            set name [string trim [lindex $line 1] {"'}]

            # The kit's model files describe devices, not the circuit under test
            if {$word eq ".lib" || [kit_file $name]} continue
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend cards {*}[read_cards $name $seen]
            continue
        }
        lappend cards $line
    }
    return $cards
}

# Return 1 for a file of the process kit
proc stress::kit_file {path} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" &&
            [string first [file normalize $env(PDK_ROOT)] [file normalize $path]] == 0} {
        return 1
    }
    return [regexp {/libs\.(tech|ref)/} $path]
}

# Split a card into its words before the first name=value parameter
proc stress::words {card} {
    set words {}
    regsub -all {\s*=\s*} $card "=" card
    foreach word [regexp -all -inline {\S+} $card] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
        lappend words [string tolower $word]
    }
    return $words
}

# Return every MOS device of a deck, flattened: a list of {name model d g s b}
proc stress::devices {path limits} {
    set cards [read_cards $path]

    # Collect subcircuit definitions and the top-level cards
    set cells [dict create]
    set top {}
    set inside ""
    foreach card $cards {
        set words [words $card]
        set word [lindex $words 0]
        if {$word eq ".subckt"} {
            set inside [lindex $words 1]
            dict set cells $inside ports [lrange $words 2 end]
            dict set cells $inside cards {}
        } elseif {$word eq ".ends"} {
            set inside ""
        } elseif {$inside ne ""} {
            set body [dict get $cells $inside cards]
            lappend body $card
            dict set cells $inside cards $body
        } else {
            lappend top $card
        }
    }
    if {$inside ne ""} {
        error "$path: subcircuit $inside has no .ends"
    }
    set found {}
    walk $top "" {} $cells $limits found
    return $found
}

# Walk one level of the hierarchy, mapping local nets to flat ones
proc stress::walk {cards prefix map cells limits foundVar {depth 0}} {
    variable mos
    upvar 1 $foundVar found
    if {$depth > 50} {
        error "the hierarchy is deeper than 50 levels at $prefix"
    }
    foreach card $cards {
        set words [words $card]
        set name [lindex $words 0]
        set kind [string index $name 0]
        if {$kind ni {x m}} continue
        set flat [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set nodes [lmap node [lrange $words 1 end-1] {flat_net $node $prefix $map}]
        set cell [lindex $words end]
        if {$kind eq "x" && [dict exists $cells $cell]} {
            set ports [dict get $cells $cell ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$flat connects [llength $nodes] nets to $cell, which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            walk [dict get $cells $cell cards] $flat $inner $cells $limits found [expr {$depth + 1}]
            continue
        }
        if {[dict exists $limits $cell]} {
            if {[llength $nodes] != 4} {
                error "$flat is a $cell with [llength $nodes] terminals, not 4"
            }
            lappend found [list $flat $cell {*}$nodes]
        } elseif {[regexp $mos $cell]} {
            error "$flat is a MOS device of model $cell, which the stress limits do not rate"
        } elseif {$kind eq "x" && [unjudged_kind $cell] ne ""} {
            continue
        } else {
            error "$flat uses $cell, which is neither a subcircuit of the deck nor rated in the stress limits"
        }
    }
}

# Return the flat name of a net seen inside an instance
proc stress::flat_net {node prefix map} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return [expr {$prefix eq "" ? $node : "$prefix.$node"}]
}

# Read an ASCII ngspice raw file: a dict of names (lower case, v() removed) and columns.
# With a list of wanted names, only time and those columns are kept. The file is read a line
# at a time, because a long transient holds tens of megabytes.
proc stress::read_raw {path {wanted {}}} {
    if {![file exists $path]} {
        error "no voltage file $path"
    }
    set channel [open $path]
    try {
        return [read_raw_lines $channel $path $wanted]
    } finally {
        close $channel
    }
}

proc stress::read_raw_lines {channel path wanted} {
    set count -1
    set points -1
    set names {}

    # Header
    set found 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)} $line -> flags] && [string match *complex* $flags]} {
            error "$path holds complex data, not a transient"
        }
        if {[string match Binary:* $line]} {
            error "$path is binary; write it with filetype=ascii"
        }
        if {[string match Values:* $line]} {
            set found 1
            break
        }
        if {[string match Variables:* $line]} {
            if {$count < 1} {
                error "$path: Variables before No. Variables"
            }
            for {set n 0} {$n < $count} {incr n} {
                if {[gets $channel entry] < 0} {
                    error "$path ends inside its variable list"
                }
                set fields [regexp -all -inline {\S+} $entry]
                if {[llength $fields] < 3 || [lindex $fields 0] != $n} {
                    error "$path: variable line $n is garbled"
                }
                set name [string tolower [lindex $fields 1]]
                regexp {^v\((.*)\)$} $name -> name
                lappend names $name
            }
        }
    }
    if {!$found || $count < 1 || $points < 1 || [llength $names] != $count} {
        error "$path has no readable header"
    }
    if {[lindex $names 0] ne "time"} {
        error "$path is not a transient: its first variable is [lindex $names 0]"
    }

    # Keep the wanted columns only
    set keep {}
    set n 0
    foreach name $names {
        lappend keep [expr {$n == 0 || ![llength $wanted] || $name in $wanted}]
        incr n
    }
    foreach name $wanted {
        if {$name ni $names} {
            error "the voltage file has no node $name"
        }
    }

    # Values: each point starts with its index, then one value a line
    set columns [lrepeat $count {}]
    for {set point 0} {$point < $points} {incr point} {
        for {set n 0} {$n < $count} {incr n} {
            set fields {}
            while {![llength $fields]} {
                if {[gets $channel line] < 0} {
                    error "$path is truncated at point $point of $points"
                }
                set fields [regexp -all -inline {\S+} $line]
            }
            if {$n == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] != $point} {
                    error "$path: point $point is garbled"
                }
                set value [lindex $fields 1]
            } else {
                if {[llength $fields] != 1} {
                    error "$path: value $n of point $point is garbled"
                }
                set value [lindex $fields 0]
            }
            if {![string is double -strict $value]} {
                error "$path: value $n of point $point is not a number: $value"
            }
            if {[lindex $keep $n]} {
                lset columns $n end+1 $value
            }
        }
    }
    set result [dict create]
    foreach name $names column $columns flag $keep {
        if {$flag} {
            dict set result $name $column
        }
    }
    return $result
}

# Return each device's worst pair: a list of {margin device model pair volts limit time nets}, worst first.
# The device is symmetric, so at every instant its source is the terminal on the body's side of
# the channel: the lower of the two for an nfet, the higher for a pfet.
proc stress::margins {devices limits waves} {
    variable pairs
    set time [dict get $waves time]
    set zero [lrepeat [llength $time] 0.0]
    set results {}
    foreach device $devices {
        lassign $device name model d g s b
        set volts [dict create]
        foreach terminal {d g s b} net [list $d $g $s $b] {
            if {$net eq "0"} {
                dict set volts $terminal $zero
            } elseif {[dict exists $waves $net]} {
                dict set volts $terminal [dict get $waves $net]
            } else {
                error "the voltage file has no node $net, terminal $terminal of $name"
            }
        }
        set pfet [string match -nocase *pfet* $model]

        # Peak of each pair over the transient
        set peaks [dict create]
        foreach {a b_ rating} $pairs {
            dict set peaks $a$b_ [list -1.0 0.0]
        }
        foreach vd [dict get $volts d] vg [dict get $volts g] vs [dict get $volts s] vb [dict get $volts b] t $time {
            if {($vd < $vs) != $pfet} {
                lassign [list $vd $vs] vs vd
            }
            foreach {pair value} [list gs [expr {abs($vg - $vs)}] gd [expr {abs($vg - $vd)}] \
                    gb [expr {abs($vg - $vb)}] ds [expr {abs($vd - $vs)}] \
                    db [expr {abs($vd - $vb)}] sb [expr {abs($vs - $vb)}]] {
                if {$value > [lindex [dict get $peaks $pair] 0]} {
                    dict set peaks $pair [list $value $t]
                }
            }
        }

        # Worst margin of this device
        set worst {}
        foreach {a b_ rating} $pairs {
            lassign [dict get $peaks $a$b_] peak at
            set limit [dict get $limits $model $rating]
            set margin [expr {$limit - $peak}]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $name $model "V[string toupper $a$b_]" $peak $limit $at [list $d $g $s $b]]
            }
        }
        lappend results $worst
    }
    if {![llength $results]} {
        error "the deck has no MOS device to judge"
    }
    return [lsort -real -index 0 $results]
}

# Run the check on a deck as run and its voltage file, and print the margin and the worst device
proc stress::main {argv} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        error "usage: stress.tcl DECK VOLTAGES \[LIMITS\]"
    }
    lassign $argv deck raw limits_path
    if {$limits_path eq ""} {
        set limits_path [file join [file dirname [file dirname [file normalize [info script]]]] spec stress_limits.tsv]
    }
    set limits [read_limits $limits_path]
    set devices [devices $deck $limits]
    puts "stress: [llength $devices] MOS devices in [file tail $deck]"
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 2 end] {
            if {$net ne "0" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set results [margins $devices $limits [read_raw $raw $nets]]
    lassign [lindex $results 0] margin name model pair peak limit at nets
    puts [format "stress_margin_v = %.6g" $margin]
    puts [format "stress worst: %s (%s, d g s b on %s) |%s| reaches %.4g V against %.4g V at %.4g ns" \
        $name $model [join $nets " "] $pair $peak $limit [expr {$at * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
