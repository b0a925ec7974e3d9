# Shifter bench measures

source [file join [file dirname [info script]] lib.tcl]

set measures [file join $::root benches shifter_measure.spice]

# Build a deck around one case's waveforms, run it, and compare its figures
proc check_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set folder [work_folder shifter_measure [file rootname [file tail $path]]]
    set channel [open [file join $folder deck.spice] w]
    puts $channel $text
    puts $channel ".param t_start=1n t_width=5n f_clk=80e6"
    puts $channel ".tran 10p 26n 0 10p"
    puts $channel ".include $::measures"
    puts $channel ".end"
    close $channel
    set output [run_ngspice $folder deck.spice]
    set values [printed_values $output]
    regexp -line {^\* expect (.*)$} $text -> expected
    set figures {delay_rise_ns delay_fall_ns out_high_v out_low_v}
    if {[string trim $expected] eq "error"} {
        foreach figure $figures {
            if {[dict exists $values $figure]} {
                return "printed $figure for a case that must fail"
            }
        }
        return [expr {[regexp -line {^Error: shifter measures} $output] ? "ok" : "no error line"}]
    }
    foreach pair $expected {
        lassign [split $pair =] figure value
        if {![dict exists $values $figure]} {
            return "no $figure printed"
        }
        if {![close_to [dict get $values $figure] $value]} {
            return "$figure = [dict get $values $figure], expected $value"
        }
    }
    return ok
}

foreach path [lsort [glob [file join $::root tests cases shifter_measure *.spice]]] {
    test shifter_measure-[file rootname [file tail $path]] [file tail $path] -body {
        check_case $path
    } -result ok
}

cleanupTests
