# vinstack package

package require Tcl 8.6
package require cmdline
package require md5

namespace eval vinstack {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

source [file join $vinstack::here corners.tcl]
source [file join $vinstack::here runner.tcl]
source [file join $vinstack::here devices.tcl]
source [file join $vinstack::here model.tcl]
source [file join $vinstack::here slew.tcl]

# The finger split is the one the schematics and layouts use
source [file join $vinstack::root layout fingers.tcl]

package provide vinstack 0.1
