# Stack bench measures

source [file join [file dirname [info script]] lib.tcl]

set measures [file join $::root benches stack_measure.spice]

# Build a deck around one case's cathode waveform and run it
proc run_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set stop 51.1n
    regexp -line {^\* stop (\S+)} $text -> stop
    set name [file rootname [file tail $path]]
    set folder [work_folder stack_measure $name]
    set deck [file join $folder deck.spice]
    set channel [open $deck w]
    puts $channel $text
    puts $channel ".param t_start=1n t_edge=0.2n t_charge=1.5n t_window=3n f_clk=80e6"
    puts $channel ".tran 20p $stop 0 20p"
    puts $channel ".include $::measures"
    puts $channel ".end"
    close $channel
    return [list $text [run_ngspice $folder deck.spice]]
}

# Compare a case's figures with the values its header expects
proc check_case {path} {
    lassign [run_case $path] text output
    set values [printed_values $output]
    if {![regexp -line {^\* expect (.*)$} $text -> expected]} {
        return "case has no expect line"
    }
    set figures {swing_v slew_rise_vns slew_fall_vns}
    if {[string trim $expected] eq "error"} {
        set printed [lmap figure $figures {expr {[dict exists $values $figure] ? $figure : [continue]}}]
        if {[llength $printed]} {
            return "printed $printed for a case that must fail"
        }
        if {![regexp -line {^Error: stack measures} $output]} {
            return "no error line"
        }
        return ok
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

foreach path [lsort [glob [file join $::root tests cases stack_measure *.spice]]] {
    test stack_measure-[file rootname [file tail $path]] [file tail $path] -body {
        check_case $path
    } -result ok
}

cleanupTests
