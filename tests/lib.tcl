# Test helpers

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

set ::root [file dirname [file dirname [file normalize [info script]]]]

# Return a fresh work folder under build/tests
proc work_folder {suite name} {
    set folder [file join $::root build tests $suite $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run ngspice on one deck in its own folder with one thread, and return its output
proc run_ngspice {folder deck} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2>@1} output
    cd $here
    return $output
}

# Return the dict of name = number lines that ngspice printed
proc printed_values {output} {
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Return 1 when two numbers agree to a relative 1e-4 (or 1e-6 absolute)
proc close_to {measured expected} {
    return [expr {abs($measured - $expected) <= 1e-4 * abs($expected) + 1e-6}]
}
