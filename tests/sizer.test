# Sizer core

source [file join [file dirname [info script]] lib.tcl]
lappend auto_path [file join $::root sizer]
package require vinstack
package require json

set cases [file join $::root tests cases sizer]

# Corners
test corners-locked "the sizer's corners equal the locked limits file's" -body {
    set limits [file join $::root signoff gate_channel.limits.toml]
    set text [exec python3 -c {
import json, sys, tomllib
print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))["corner"]))
} $limits]
    set locked [json::json2dict $text]
    set differences {}
    if {[lmap corner $locked {dict get $corner name}] ne [vinstack::corners::names]} {
        lappend differences "names"
    }
    foreach corner $locked {
        set name [dict get $corner name]
        set ours [vinstack::corners::get $name]
        foreach key {process vdd temp} {
            if {[dict get $corner $key] != [dict get $ours $key]} {
                lappend differences "$name $key"
            }
        }
        foreach key {res cap} {
            set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
            if {$value ne [dict get $ours $key]} {
                lappend differences "$name $key"
            }
        }
        if {[dict size [dict get $corner params]] != [dict size [dict get $ours params]]} {
            lappend differences "$name params"
        }
        dict for {key value} [dict get $corner params] {
            if {![dict exists $ours params $key] || $value != [dict get $ours params $key]} {
                lappend differences "$name $key"
            }
        }
    }
    set differences
} -result {}

test corners-unknown "an unknown corner fails" -body {
    vinstack::corners::get nokit
} -returnCodes error -match glob -result {no corner nokit*}

# Runner
test runner-value "a deck's printed figure comes back" -body {
    set folder [work_folder sizer runner_value]
    set deck [read [open [file join $cases prints_value.spice]]]
    dict get [vinstack::runner::run $folder value $deck {volts}] volts
} -result 2.000000e+00

test runner-ngspice-error "a deck with an ngspice error fails, naming the deck" -body {
    set folder [work_folder sizer runner_error]
    set deck [read [open [file join $cases ngspice_error.spice]]]
    vinstack::runner::run $folder broken $deck {volts}
} -returnCodes error -match glob -result {ngspice failed on */broken.spice: *}

test runner-missing-figure "a figure the deck never prints fails" -body {
    set folder [work_folder sizer runner_missing]
    set deck [read [open [file join $cases prints_value.spice]]]
    vinstack::runner::run $folder value $deck {volts amps}
} -returnCodes error -match glob -result {ngspice printed no amps for */value.spice}

test runner-not-a-number "a figure that is not a number fails" -body {
    set folder [work_folder sizer runner_inf]
    set deck [read [open [file join $cases prints_inf.spice]]]
    vinstack::runner::run $folder inf $deck {ratio}
} -returnCodes error -match glob -result {ngspice printed ratio = -inf for */inf.spice, which is not a number}

test runner-many "parallel runs come back in order, each in its own folder" -body {
    set deck [read [open [file join $cases prints_value.spice]]]
    set jobs {}
    foreach volts {1 2 3} {
        lappend jobs [list [work_folder sizer many_$volts] value [string map [list "v1 a 0 2" "v1 a 0 $volts"] $deck] {volts}]
    }
    lmap result [vinstack::runner::run_many $jobs 2 test] {expr {[dict get $result volts]}}
} -result {1.0 2.0 3.0}

test runner-many-failure "one failing run fails the set" -body {
    set good [read [open [file join $cases prints_value.spice]]]
    set bad [read [open [file join $cases ngspice_error.spice]]]
    vinstack::runner::run_many [list [list [work_folder sizer many_good] good $good {volts}] \
        [list [work_folder sizer many_bad] bad $bad {volts}]] 2 test
} -returnCodes error -match glob -result {ngspice failed on */bad.spice*}

# Device tables
test table-garbled "a table with a garbled number fails" -body {
    set folder [work_folder sizer table_garbled]
    file mkdir [file join $folder data devices]
    file copy [file join $cases bad_table.tsv] [file join $folder data devices tt.tsv]
    vinstack::devices::read_table $folder tt
} -returnCodes error -match glob -result {*cgg0_ff_um is not a number*}

test table-short "a table row with a missing column fails" -body {
    set folder [work_folder sizer table_short]
    file mkdir [file join $folder data devices]
    file copy [file join $cases short_table.tsv] [file join $folder data devices tt.tsv]
    vinstack::devices::read_table $folder tt
} -returnCodes error -match glob -result {*a row has 10 fields, expected 11*}

test table-missing "a missing table fails" -body {
    vinstack::devices::read_table [work_folder sizer table_missing] tt
} -returnCodes error -match glob -result {no device table*}

# Stack model
set stack {n0 9.0 n1 9.0 p1 27.0 p0 27.0}

test model-wider-p0 "a wider P0 lifts cath higher" -body {
    set narrow [dict get [vinstack::model::cath_high $::root ss_hot $stack 0.2e-9] kick]
    set wide [dict get [vinstack::model::cath_high $::root ss_hot [dict replace $stack p0 54.0] 0.2e-9] kick]
    expr {$wide > 1.5 * $narrow && $narrow > 0}
} -result 1

test model-faster-edge "a faster gate edge lifts cath higher" -body {
    set slow [dict get [vinstack::model::cath_high $::root tt $stack 0.4e-9] kick]
    set fast [dict get [vinstack::model::cath_high $::root tt $stack 0.05e-9] kick]
    expr {$fast > $slow}
} -result 1

test model-missing-width "a missing width fails" -body {
    vinstack::model::cath_high $::root tt {n0 9.0 n1 9.0 p1 27.0} 0.2e-9
} -returnCodes error -result {the model needs the width of p0}

# Write a stack bench log with a given high level
proc bench_log {name high} {
    set path [file join [work_folder sizer $name] run.log]
    set channel [open $path w]
    puts $channel "swing_v = 6.7\ncath_high_v = $high\ngate_edge_ns = 0.2"
    close $channel
    return $path
}

# Return the kick error for a simulated kick that is the predicted one divided by ratio
proc kick_error_at {ratio} {
    source [file join $::root data widths.tcl]
    set kick [dict get [vinstack::model::cath_high $::root tt [dict get $widths hv_stack] 0.2e-9] kick]
    set log [bench_log kick_$ratio [expr {6.6 + $kick / $ratio}]]
    return [format %.2f [vinstack::model::kick_error $::root tt $log]]
}

test kick-error-high "a prediction 25.1 % high gives +25.1 %" -body {
    kick_error_at 1.251
} -output "*" -match glob -result 25.10

test kick-error-low "a prediction 25.1 % low gives -25.1 %" -body {
    kick_error_at 0.749
} -output "*" -match glob -result -25.10

test kick-error-no-figure "a log without cath_high_v fails" -body {
    set path [file join [work_folder sizer kick_none] run.log]
    set channel [open $path w]
    puts $channel "swing_v = 6.7\ngate_edge_ns = 0.2"
    close $channel
    vinstack::model::kick_error $::root tt $path
} -returnCodes error -match glob -result {*prints no number for cath_high_v}

test kick-error-garbled "a garbled cath_high_v fails" -body {
    vinstack::model::kick_error $::root tt [bench_log kick_garbled 6.7x]
} -returnCodes error -match glob -result {*prints no number for cath_high_v}

cleanupTests
