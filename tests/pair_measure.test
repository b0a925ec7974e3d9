# Shifter pair bench measures

source [file join [file dirname [info script]] lib.tcl]

set measures [file join $::root benches pair_measure.spice]

# Build a deck around one case's waveforms, run it, and compare its figures
proc check_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set folder [work_folder pair_measure [file rootname [file tail $path]]]
    set channel [open [file join $folder deck.spice] w]
    puts $channel $text
    puts $channel ".param t_start=1n t_charge=3n n_sweep=4 f_clk=80e6 vdd=1.8 v33=3.3 v66=6.6"
    puts $channel ".tran 10p 240n 0 10p"
    puts $channel ".include $::measures"
    puts $channel ".end"
    close $channel
    set output [run_ngspice $folder deck.spice]
    set values [printed_values $output]
    regexp -line {^\* expect (.*)$} $text -> expected
    set figures {delay_rise_ns delay_fall_ns delay_spread_ns i66_ua pulse_offset_ns pulse_error_ns}
    if {[string trim $expected] eq "error"} {
        foreach figure $figures {
            if {[dict exists $values $figure]} {
                return "printed $figure for a case that must fail"
            }
        }
        return [expr {[regexp -line {^Error: pair measures} $output] ? "ok" : "no error line"}]
    }
    foreach pair $expected {
        lassign [split $pair =] figure value
        if {![dict exists $values $figure]} {
            return "no $figure printed"
        }
        if {abs([dict get $values $figure] - $value) > 2e-3} {
            return "$figure = [dict get $values $figure], expected $value"
        }
    }
    return ok
}

foreach path [lsort [glob [file join $::root tests cases pair_measure *.spice]]] {
    test pair_measure-[file rootname [file tail $path]] [file tail $path] -body {
        check_case $path
    } -result ok
}

cleanupTests
