# Corners

namespace eval vinstack::corners {
    # Every supply moves with the corner; each must equal the locked limits file
    variable table {
        tt {
            process tt vdd 1.8 temp 27 res typical cap typical
            params {v33 3.3 v66 6.6 c_spad 150e-15 c_pad 25e-15 c_flag 20e-15 f_clk 80e6}
        }
        ss_hot {
            process ss vdd 1.62 temp 125 res high cap high
            params {v33 2.97 v66 5.94 c_spad 150e-15 c_pad 25e-15 c_flag 20e-15 f_clk 80e6}
        }
        ff_cold {
            process ff vdd 1.98 temp -40 res low cap low
            params {v33 3.63 v66 7.26 c_spad 150e-15 c_pad 25e-15 c_flag 20e-15 f_clk 80e6}
        }
    }
}

namespace eval vinstack::corners {
    # Conditions derived from a corner at another temperature or supply, by name
    variable derived {}
}

# Return the corner names in order
proc vinstack::corners::names {} {
    variable table
    return [dict keys $table]
}

# Return one corner's dict
proc vinstack::corners::get {name} {
    variable table
    variable derived
    if {[dict exists $table $name]} {
        return [dict get $table $name]
    }
    if {[dict exists $derived $name]} {
        return [dict get $derived $name]
    }
    error "no corner $name; the corners are [join [names] {, }]"
}

# Return 1 for one of the three corners, 0 for a derived condition
proc vinstack::corners::locked {name} {
    variable table
    return [dict exists $table $name]
}

# Derive a condition from a corner: its process with another temperature, vdd or parameter
# (a dict such as {temp -40 v33 3.63}). Returns the corner's own name when nothing changes,
# and otherwise a name of the condition's own, such as ss_hot_temp_-40_v33_3.63.
proc vinstack::corners::derive {name overrides} {
    variable derived
    set corner [get $name]
    set tag $name
    foreach key [lsort [dict keys $overrides]] {
        set value [dict get $overrides $key]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$key takes a number, not $value"
        }
        if {$key in {vdd temp}} {
            set now [dict get $corner $key]
        } elseif {[dict exists $corner params $key]} {
            set now [dict get $corner params $key]
        } else {
            error "corner $name has no parameter $key"
        }
        if {$value == $now} continue
        if {$key eq "temp" && ($value < -55 || $value > 150)} {
            error "a temperature of $value C is outside the models' range"
        }
        if {$key ni {temp} && $value <= 0} {
            error "$key must be positive, not $value"
        }
        if {$key in {vdd temp}} {
            dict set corner $key [expr {double($value)}]
        } else {
            dict set corner params $key [expr {double($value)}]
        }
        append tag _${key}_[format %g $value]
    }
    if {$tag ne $name} {
        dict set derived $tag $corner
    }
    return $tag
}

# Return one parameter of a corner: vdd, temp or one of its params
proc vinstack::corners::value {name key} {
    set corner [get $name]
    if {$key in {vdd temp}} {
        return [dict get $corner $key]
    }
    if {![dict exists $corner params $key]} {
        error "corner $name has no parameter $key"
    }
    return [dict get $corner params $key]
}

# Return the deck lines that load a corner's models, temperature and parameters
proc vinstack::corners::header {name} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $library]} {
        error "no sky130A model library at $library"
    }
    set corner [get $name]
    set lines [list ".lib $library [dict get $corner process]" ".temp [dict get $corner temp]"]
    lappend lines ".param vdd=[dict get $corner vdd]"
    dict for {key value} [dict get $corner params] {
        lappend lines ".param $key=$value"
    }
    return [join $lines "\n"]
}
