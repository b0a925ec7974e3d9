# ngspice runner

namespace eval vinstack::runner {
    # ngspice start-up lines written beside every deck
    variable init {
        set num_threads=1
        set ng_nomodcheck
        set ngbehavior=hsa
    }

    # Log lines that void a run
    variable errors {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|could not find a valid modelname|Too (few|many) parameters|is not a valid .* line, ignored|measure.*failed|^\s*\S+\s*=\s*failed}
}

# Write a deck into its own run folder, with the start-up file ngspice reads from there
proc vinstack::runner::prepare {folder name deck} {
    variable init
    file mkdir $folder
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    foreach line [split [string trim $init] "\n"] {
        puts $channel [string trim $line]
    }
    close $channel
    return $path
}

# Return the command that runs one deck in its folder
proc vinstack::runner::command {folder name} {
    return [list sh -c "cd [list $folder] && exec ngspice -b $name.spice > $name.log 2>&1"]
}

# Read a finished run's log and return its figures as a dict, or stop with an error that names the deck
proc vinstack::runner::collect {folder name expect} {
    variable errors
    set deck [file join $folder $name.spice]
    set log [file join $folder $name.log]
    if {![file exists $log]} {
        error "ngspice left no log for $deck"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase $errors $line]} {
            error "ngspice failed on $deck: [string trim $line]"
        }
    }
    set values [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            continue
        }
        set key [string tolower $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "ngspice printed $key = $value for $deck, which is not a number"
        }
        dict set values $key $value
    }
    foreach key $expect {
        if {![dict exists $values [string tolower $key]]} {
            error "ngspice printed no $key for $deck"
        }
    }
    return $values
}

# Run one deck in its own folder and return its figures
proc vinstack::runner::run {folder name deck {expect {}}} {
    prepare $folder $name $deck
    set status [catch {exec {*}[command $folder $name]} message]
    if {$status && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "ngspice could not run [file join $folder $name.spice]: $message"
    }
    return [collect $folder $name $expect]
}

# Run many decks, a fixed number at a time, each in its own folder.
# jobs is a list of {folder name deck expect}; returns their figure dicts in order.
proc vinstack::runner::run_many {jobs workers {label ngspice}} {
    variable state
    set total [llength $jobs]
    array unset state
    set state(done) 0
    set state(running) 0
    set next 0
    set results [lrepeat $total {}]
    set failures {}

    # Start a job as soon as a worker is free, and wait for each to end
    while {$state(done) < $total} {
        while {$state(running) < $workers && $next < $total} {
            lassign [lindex $jobs $next] folder name deck
            prepare $folder $name $deck
            set pipe [open "|[join [lmap word [command $folder $name] {list $word}]] 2>@1"]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list vinstack::runner::drain $pipe $next]
            incr state(running)
            incr next
        }
        vwait vinstack::runner::state(done)
    }

    # Collect every result; report all failures together
    set index 0
    foreach job $jobs {
        lassign $job folder name deck expect
        if {[catch {lset results $index [collect $folder $name $expect]} message]} {
            lappend failures $message
        }
        incr index
    }
    puts "$label: $total runs finished"
    if {[llength $failures]} {
        error [join $failures "\n"]
    }
    return $results
}

# Read a worker's pipe until it closes
proc vinstack::runner::drain {pipe index} {
    variable state
    read $pipe
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        incr state(running) -1
        incr state(done)
        if {$state(done) % 10 == 0} {
            puts "ngspice: $state(done) runs done"
        }
    }
}
