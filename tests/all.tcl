# Test driver

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set missed {}
set failures {}

# Read the listed misses: cases known to fail, kept in until mended
set listed {}
if {[file exists tests/misses]} {
    set channel [open tests/misses]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend listed [lindex $line 0]
        }
    }
    close $channel
}

# Count one result, keeping listed misses apart
proc tally {name ok} {
    global passed failed missed failures listed
    if {$ok} {
        incr passed
        if {$name in $listed} {
            puts "note: $name is listed as a miss but passed; take it off tests/misses"
        }
    } elseif {$name in $listed} {
        lappend missed $name
    } else {
        incr failed
        lappend failures $name
    }
}

# Run one test file and tally its cases
proc run_file {path} {
    puts "== [file tail $path]"
    set seen 0
    set channel [open "|[list [info nameofexecutable] $path] 2>@1"]
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            tally $name 1
            incr seen
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            tally $name 0
            incr seen
        }
    }
    if {[catch {close $channel} message] || !$seen} {
        tally [file tail $path] 0
        puts "error: [file tail $path] did not finish cleanly"
    }
}

# Run signoff and take its last line as the verdict
proc run_signoff {config} {
    puts "== signoff run $config"
    set last ""
    set channel [open "|signoff run $config 2>@1"]
    while {[gets $channel line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    catch {close $channel}
    tally "signoff:[file rootname [file tail $config]]" [regexp {^SIGNOFF (PASS|OPEN) } $last]
}

foreach path [lsort [glob -nocomplain tests/*.test]] {
    run_file $path
}
foreach config $argv {
    run_signoff $config
}

puts ""
if {[llength $failures]} {
    puts "failed: [join $failures {, }]"
}
if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
