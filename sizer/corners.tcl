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

# Return the corner names in order
proc vinstack::corners::names {} {
    variable table
    return [dict keys $table]
}

# Return one corner's dict
proc vinstack::corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "no corner $name; the corners are [join [names] {, }]"
    }
    return [dict get $table $name]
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
