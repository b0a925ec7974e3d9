# Window bench measures

source [file join [file dirname [info script]] lib.tcl]

set measures [file join $::root benches window_measure.spice]

# Build a deck around one case's waveforms, run it, and compare its figures
proc check_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set folder [work_folder window_measure [file rootname [file tail $path]]]
    set channel [open [file join $folder deck.spice] w]
    puts $channel $text
    puts $channel ".param t_first=1n n_dark=4 f_clk=80e6 vdd=1.8"
    puts $channel ".tran 10p 78n 0 10p"
    puts $channel ".include $::measures"
    puts $channel ".end"
    close $channel
    set output [run_ngspice $folder deck.spice]
    set values [printed_values $output]
    if {![regexp -line {^\* expect (.*)$} $text -> expected]} {
        return "case has no expect line"
    }

    # error, alone or with the figures that must be missing
    if {[lindex $expected 0] eq "error"} {
        set missing [lrange $expected 1 end]
        if {![llength $missing]} {
            set missing {window_min_ns swing_v charge_gap_ns charge_tail_ns start_trip_ns}
        }
        foreach figure $missing {
            if {[dict exists $values $figure]} {
                return "printed $figure for a case that must fail"
            }
        }
        return [expr {[regexp -line {^Error: window measures} $output] ? "ok" : "no error line"}]
    }

    # notes that must be printed
    foreach {line note} [regexp -all -line -inline {^\* note (.*)$} $text] {
        if {[string first $note $output] < 0} {
            return "no note: $note"
        }
    }

    foreach pair $expected {
        lassign [split $pair =] figure value
        if {![dict exists $values $figure]} {
            return "no $figure printed"
        }
        if {abs([dict get $values $figure] - $value) > 5e-4} {
            return "$figure = [dict get $values $figure], expected $value"
        }
    }
    return ok
}

foreach path [lsort [glob [file join $::root tests cases window_measure *.spice]]] {
    test window_measure-[file rootname [file tail $path]] [file tail $path] -body {
        check_case $path
    } -result ok
}

cleanupTests
