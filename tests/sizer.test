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

# Slew hand check
set fixture [file join $::root tests fixtures stack_ss_hot.log]

# Return the min and max of a project row in the sign-off configuration
proc row_limits {name} {
    set text [exec python3 -c {
import sys, tomllib
rows = [row for row in tomllib.load(open(sys.argv[1], "rb"))["spec"] if row["name"] == sys.argv[2]]
if len(rows) != 1:
    sys.exit("no single row " + sys.argv[2])
print(rows[0]["min"], rows[0]["max"])
} [file join $::root signoff gate_channel.toml] $name]
    return $text
}

# Return 1 when a figure lies within a project row's limits
proc row_holds {name value} {
    lassign [row_limits $name] low high
    return [expr {$value >= $low && $value <= $high}]
}

# Return the fall error at ss_hot against the fixture with the dc currents scaled
proc fall_error {scale} {
    global fall_currents
    source [file join $::root data widths.tcl]
    set stack [dict get $widths hv_stack]
    set bench [vinstack::model::bench_figures $::fixture $vinstack::slew::figures]
    set nodes [vinstack::slew::nodes $::root ss_hot $stack]
    lassign [vinstack::slew::edge_setup fall $bench $nodes] low high inner

    # Run the dc deck once; every scaled case reuses its currents
    if {![info exists fall_currents]} {
        set folder [work_folder sizer slew_scaled]
        set fall_currents [vinstack::slew::currents $folder ss_hot fall $stack [vinstack::slew::points $low $high]]
    }

    set currents [lmap current $fall_currents {expr {$current * $scale}}]
    set hand [vinstack::slew::edge_time $low $high $currents [dict get $nodes cath] $inner]
    set error [vinstack::slew::error_pct [dict get $hand slew_vns] [dict get $bench slew_fall_vns]]
    puts [format "currents times %g: hand %.3f V/ns, error %+.1f %%" $scale [dict get $hand slew_vns] $error]
    return $error
}

# Write a stack bench log from the fixture with one line changed
proc altered_log {name pattern replacement} {
    set channel [open $::fixture]
    set text [read $channel]
    close $channel
    set path [file join [work_folder sizer $name] run.log]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line $pattern $text $replacement]
    close $channel
    return $path
}

# Run the sizer command and return its exit status, output and error output
proc run_sizer {name environment args} {
    set folder [work_folder sizer $name]
    set out [file join $folder stdout]
    set err [file join $folder stderr]
    set status 0
    set command [list env {*}$environment [info nameofexecutable] [file join $::root sizer vinstack] {*}$args]
    if {[catch {exec {*}$command > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    set texts {}
    foreach path [list $out $err] {
        set channel [open $path]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    return [list $status {*}$texts]
}

# Return the slew of a made-up edge: 0 to 6 V, 1.3, 1.2 and 1.0 mA, 190 fF
proc made_up_slew {} {
    dict get [vinstack::slew::edge_time 0 6 {1.3e-3 1.2e-3 1.0e-3} 190e-15] slew_vns
}

test slew-check-ss_hot "both hand slews at ss_hot hold their rows against a captured bench log" -body {
    set result [vinstack::slew::check $::root ss_hot $fixture]
    list [row_holds stack_slew_model [dict get $result fall error_pct]] \
        [row_holds stack_slew_rise_model [dict get $result rise error_pct]]
} -result {1 1}

test slew-currents-halved "halving the pull-down currents fails the fall row" -body {
    set error [fall_error 0.5]
    list [expr {$error < -25}] [row_holds stack_slew_model $error]
} -result {1 0}

test slew-currents-doubled "doubling the pull-down currents fails the fall row" -body {
    set error [fall_error 2.0]
    list [expr {$error > 25}] [row_holds stack_slew_model $error]
} -result {1 0}

test slew-error-past-high "a hand slew 25.1 % above the bench fails the row" -body {
    set error [vinstack::slew::error_pct [made_up_slew] [expr {[made_up_slew] / 1.251}]]
    list [format %.2f $error] [row_holds stack_slew_model $error]
} -result {25.10 0}

test slew-error-inside-high "a hand slew 24.9 % above the bench holds the row" -body {
    set error [vinstack::slew::error_pct [made_up_slew] [expr {[made_up_slew] / 1.249}]]
    list [format %.2f $error] [row_holds stack_slew_model $error]
} -result {24.90 1}

test slew-error-past-low "a hand slew 25.1 % below the bench fails the row" -body {
    set error [vinstack::slew::error_pct [made_up_slew] [expr {[made_up_slew] / 0.749}]]
    list [format %.2f $error] [row_holds stack_slew_model $error]
} -result {-25.10 0}

test slew-error-inside-low "a hand slew 24.9 % below the bench holds the row" -body {
    set error [vinstack::slew::error_pct [made_up_slew] [expr {[made_up_slew] / 0.751}]]
    list [format %.2f $error] [row_holds stack_slew_model $error]
} -result {-24.90 1}

test slew-constant-current "a constant current gives C dV / I, with an inner node over its own levels" -body {
    set alone [vinstack::slew::edge_time 0 5 {1e-3 1e-3 1e-3} 200e-15]
    set inner [vinstack::slew::edge_time 0 5 {1e-3 1e-3 1e-3} 200e-15 {{50e-15 2 10}}]
    set outside [vinstack::slew::edge_time 0 5 {1e-3 1e-3 1e-3} 200e-15 {{50e-15 4.5 10}}]
    lmap hand [list $alone $inner $outside] {format %.4f [dict get $hand slew_vns]}
} -result {5.0000 4.2857 5.0000}

test slew-inner-interpolated "an inner node across the midpoint takes the current interpolated on each half" -body {
    set hand [vinstack::slew::edge_time 0 10 {1e-3 1e-3 2e-3} 200e-15 {{100e-15 4 6}}]
    format %.2f [expr {[dict get $hand inner_s] * 1e12}]
} -result 187.50

test slew-zero-current "a current of 0 fails" -body {
    vinstack::slew::edge_time 0 6 {1e-3 0 1e-3} 190e-15
} -returnCodes error -result {a current of 0 A never moves cath}

test slew-zero-load "a load of 0 fails" -body {
    vinstack::slew::edge_time 0 6 {1e-3 1e-3 1e-3} 0
} -returnCodes error -result {a load of 0 F takes no time to move}

test slew-levels-reversed "a high level below the low level fails" -body {
    vinstack::slew::edge_time 6 0.1 {1e-3 1e-3 1e-3} 190e-15
} -returnCodes error -match glob -result {the high level 0.1 V is not above the low level 6 V}

test slew-bench-zero "a bench slew of 0 fails" -body {
    vinstack::slew::error_pct 6.0 0
} -returnCodes error -match glob -result {the bench slew is 0 V/ns*}

test slew-check-no-figure "a log without slew_fall_vns fails and prints no figure" -body {
    vinstack::slew::check $::root ss_hot [altered_log slew_none {^slew_fall_vns = .*$} {}]
} -returnCodes error -output {} -match glob -result {*prints no number for slew_fall_vns}

test slew-check-garbled "a garbled slew_fall_vns fails and prints no figure" -body {
    vinstack::slew::check $::root ss_hot [altered_log slew_garbled {^(slew_fall_vns = )(.*)$} {\1\2x}]
} -returnCodes error -output {} -match glob -result {*prints no number for slew_fall_vns}

test slew-check-nan "a slew_fall_vns of nan fails" -body {
    vinstack::slew::check $::root ss_hot [altered_log slew_nan {^(slew_fall_vns = )(.*)$} {\1nan}]
} -returnCodes error -output {} -match glob -result {*prints no number for slew_fall_vns}

test slew-command-no-log "the command fails with exit 1 and no figure on a missing log" -body {
    run_sizer slew_no_log {} slew-check -corner ss_hot -log [file join $::root build tests sizer none.log]
} -match glob -result {1 {} {vinstack: no bench log *none.log}}

test slew-command-ngspice-failure "the command fails with exit 1 and no figure when ngspice fails" -body {
    set kit [file join [work_folder sizer slew_nokit] nokit]
    set library [file join $kit sky130A libs.tech combined sky130.lib.spice]
    file mkdir [file dirname $library]
    set channel [open $library w]
    puts $channel "* a model library without models\n.lib ss\n.endl ss"
    close $channel
    run_sizer slew_ngspice [list PDK_ROOT=$kit] slew-check -corner ss_hot -log $fixture
} -match glob -result {1 {} {vinstack: ngspice failed on */fall.spice: *}}

test slew-command-ss_hot "the command prints both figures from a captured bench log" -body {
    lassign [run_sizer slew_command {} slew-check -corner ss_hot -log $fixture] status output
    puts $output
    list $status [regexp -line {^slew_fall_hand_error_pct = -?[0-9.]+$} $output] \
        [regexp -line {^slew_rise_hand_error_pct = -?[0-9.]+$} $output]
} -result {0 1 1}

# Return the hand slew of one edge at ss_hot against the fixture's levels with other widths
proc hand_slew_at {edge devices width} {
    source [file join $::root data widths.tcl]
    set stack [dict get $widths hv_stack]
    foreach device $devices {
        dict set stack $device $width
    }
    set bench [vinstack::model::bench_figures $::fixture $vinstack::slew::figures]
    set nodes [vinstack::slew::nodes $::root ss_hot $stack]
    lassign [vinstack::slew::edge_setup $edge $bench $nodes] low high inner
    set folder [work_folder sizer slew_width_${edge}_$width]
    set currents [vinstack::slew::currents $folder ss_hot $edge $stack [vinstack::slew::points $low $high]]
    set slew [dict get [vinstack::slew::edge_time $low $high $currents [dict get $nodes cath] $inner] slew_vns]
    puts [format "%s with %s at %.1f um: %.3f V/ns" $edge [join $devices " and "] $width $slew]
    return $slew
}

test slew-least-width-fall "at ss_hot the hand fall needs N0 and N1 of 7.2 um for 5 V/ns" -body {
    list [expr {[hand_slew_at fall {n0 n1} 7.1] < 5.0}] [expr {[hand_slew_at fall {n0 n1} 7.2] >= 5.0}]
} -result {1 1}

test slew-least-width-rise "at ss_hot the hand rise needs P0 and P1 of 19.3 um for 5 V/ns" -body {
    list [expr {[hand_slew_at rise {p0 p1} 19.2] < 5.0}] [expr {[hand_slew_at rise {p0 p1} 19.3] >= 5.0}]
} -result {1 1}

# Conditions away from the corners
test condition-same "a condition with the corner's own values is the corner" -body {
    vinstack::corners::derive ss_hot {temp 125.0 v33 2.97}
} -result ss_hot

test condition-derived "a colder ss condition keeps the process and takes the new values" -body {
    set name [vinstack::corners::derive ss_hot {temp -40.0 v33 3.63}]
    set corner [vinstack::corners::get $name]
    list $name [dict get $corner process] [dict get $corner temp] [dict get $corner params v33] \
        [dict get $corner params v66] [vinstack::corners::locked $name]
} -result {ss_hot_temp_-40_v33_3.63 ss -40.0 3.63 5.94 0}

test condition-unknown-key "a parameter the corner does not have fails" -body {
    vinstack::corners::derive tt {vbias 1.0}
} -returnCodes error -result {corner tt has no parameter vbias}

test condition-garbled "a temperature that is not a number fails" -body {
    vinstack::corners::derive tt {temp 27x}
} -returnCodes error -result {temp takes a number, not 27x}

test condition-out-of-range "a temperature past the models' range fails" -body {
    vinstack::corners::derive tt {temp 200}
} -returnCodes error -match glob -result {a temperature of 200 C is outside*}

test condition-no-table "a derived condition has no table until it is swept" -body {
    vinstack::devices::read_table $::root [vinstack::corners::derive ff_cold {temp 100}]
} -returnCodes error -match glob -result {no device table for ff_cold_temp_100*}

test condition-cold-threshold "the nfet threshold of ss at -40 C lies above that of ss_hot" -body {
    set name [vinstack::corners::derive ss_hot {temp -40}]
    vinstack::devices::sweep_condition $::root $name [work_folder sizer condition_cold]
    set cold [vinstack::devices::figure $::root $name nfet vth_v]
    set hot [vinstack::devices::figure $::root ss_hot nfet vth_v]
    puts "nfet vth: [format %.3f $cold] V at -40 C, [format %.3f $hot] V at 125 C"
    expr {$cold > $hot + 0.1}
} -result 1

# Post scripts at the crossings
test post-kick-ss-cold "kick-error runs on an ss corner at -40 C" -body {
    lassign [run_sizer kick_ss_cold {} kick-error -corner ss_hot -temp -40.0 -vdd 1.98 -v33 3.63 \
        -v66 7.26 -log $fixture] status output
    puts $output
    list $status [regexp -line {^kick_error_pct = -?[0-9.]+$} $output]
} -result {0 1}

test post-slew-ff-hot "slew-check runs on an ff corner at 125 C" -body {
    lassign [run_sizer slew_ff_hot {} slew-check -corner ff_cold -temp 125.0 -vdd 1.62 -v33 2.97 \
        -v66 5.94 -log $fixture] status output
    puts $output
    list $status [regexp -line {^slew_fall_hand_error_pct = -?[0-9.]+$} $output] \
        [regexp -line {^slew_rise_hand_error_pct = -?[0-9.]+$} $output]
} -result {0 1 1}

test post-garbled-condition "a post script with a garbled temperature fails and prints no figure" -body {
    lassign [run_sizer kick_garbled {} kick-error -corner ss_hot -temp cold -log $fixture] status output error
    list $status [regexp {kick_error_pct} $output] $error
} -result {1 0 {vinstack: temp takes a number, not cold}}

# Simpson's rule over three points against 25 points, both edges at every corner
foreach corner [vinstack::corners::names] {
    test slew-simpson-$corner "three points integrate the edges at $corner within 2 % of 25 points" -body {
        source [file join $::root data widths.tcl]
        set stack [dict get $widths hv_stack]
        set high [vinstack::corners::value $corner v66]
        set folder [work_folder sizer slew_simpson_$corner]
        set differences {}
        foreach edge {fall rise} {
            set levels {}
            for {set index 0} {$index <= 24} {incr index} {
                lappend levels [expr {(0.2 + 0.6 * $index / 24.0) * $high}]
            }
            set currents [vinstack::slew::currents $folder $corner $edge $stack $levels]

            # Composite Simpson over the 25 points
            set sum 0.0
            set index 0
            foreach current $currents {
                set weight [expr {$index == 0 || $index == 24 ? 1 : ($index % 2 ? 4 : 2)}]
                set sum [expr {$sum + $weight / $current}]
                incr index
            }
            set fine [expr {$sum * 0.6 * $high / 24 / 3}]
            set three [dict get [vinstack::slew::edge_time 0 $high \
                [lmap index {0 12 24} {lindex $currents $index}] 1.0] time_s]
            set difference [expr {100.0 * ($three - $fine) / $fine}]
            puts [format "%s %s: three points %+.2f %% against 25" $corner $edge $difference]
            if {abs($difference) > 2.0} {
                lappend differences "$edge [format %.2f $difference] %"
            }
        }
        set differences
    } -result {}
}

cleanupTests
