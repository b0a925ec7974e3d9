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

# Return a short tag of a bench log, for run folders that concurrent post scripts must not share.
# The log's time is part of it, so a new run of the same bench never finds an old run's files.
proc vinstack::log_tag {log} {
    set stamp [expr {[file exists $log] ? [file mtime $log] : 0}]
    return [string tolower [string range [md5::md5 -hex "[file normalize $log] $stamp"] 0 11]]
}

# Return the condition of a bench run: the corner itself, or the corner at another temperature
# or supply, whose device tables are then swept into a folder of the run's own
proc vinstack::condition {corner overrides log} {
    variable root
    set name [vinstack::corners::derive $corner $overrides]
    if {![vinstack::corners::locked $name]} {
        set folder [file join $root build vinstack tables $name-[log_tag $log]]
        vinstack::devices::sweep_condition $root $name $folder
    }
    return $name
}

package provide vinstack 0.1
