# vinstack package

package require Tcl 8.6
package require cmdline

namespace eval vinstack {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

source [file join $vinstack::here corners.tcl]
source [file join $vinstack::here runner.tcl]
source [file join $vinstack::here devices.tcl]
source [file join $vinstack::here model.tcl]

package provide vinstack 0.1
