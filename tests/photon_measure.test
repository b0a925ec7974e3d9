# Photon bench measures

source [file join [file dirname [info script]] lib.tcl]

set measures [file join $::root benches photon_measure.spice]
set figures {av_delay_ns missed power_mw start_after_half_ns mid_fraction end_before_gn_ns}

# Build a deck around one case's waveforms, run it, and compare its figures
proc check_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set folder [work_folder photon_measure [file rootname [file tail $path]]]
    set channel [open [file join $folder deck.spice] w]
    puts $channel $text
    puts $channel ".param t_first=1n f_clk=80e6 vdd=1.8 v33=3.3 v66=6.6"
    puts $channel ".tran 10p 64n 0 10p"
    puts $channel ".control\nrun\n.endc"
    puts $channel ".include $::measures"
    puts $channel ".end"
    close $channel
    set output [run_ngspice $folder deck.spice]
    set values [printed_values $output]
    if {![regexp -line {^\* expect (.*)$} $text -> expected]} {
        return "case has no expect line"
    }

    # an error, and none of the figures
    if {[string trim $expected] eq "error"} {
        foreach figure $::figures {
            if {[dict exists $values $figure]} {
                return "printed $figure for a case that must fail"
            }
        }
        return [expr {[regexp -line {^Error: photon measures} $output] ? "ok" : "no error line"}]
    }

    foreach pair $expected {
        lassign [split $pair =] figure value
        if {![dict exists $values $figure]} {
            return "no $figure printed"
        }
        if {abs([dict get $values $figure] - $value) > 5e-4 * max(1, abs($value))} {
            return "$figure = [dict get $values $figure], expected $value"
        }
    }
    return ok
}

foreach path [lsort [glob [file join $::root tests cases photon_measure *.spice]]] {
    test photon_measure-[file rootname [file tail $path]] [file tail $path] -body {
        check_case $path
    } -result ok
}

cleanupTests
