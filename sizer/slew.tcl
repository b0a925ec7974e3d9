# Stack slew hand check

namespace eval vinstack::slew {
    # Bench figures the check reads
    variable figures {slew_fall_vns fall_high_v fall_low_v slew_rise_vns rise_low_v rise_high_v}
}

# Return the cath levels at 20, 50 and 80 % of a swing
proc vinstack::slew::points {low high} {
    return [lmap fraction {0.2 0.5 0.8} {expr {$low + $fraction * ($high - $low)}}]
}

# Return the instance parameters of a stack device, in as many fingers as the views draw
proc vinstack::slew::size {width} {
    return [vinstack::devices::geometry $width [finger_count $width]]
}

# Return the dc deck of one edge's pull path, one copy for each cath level.
# A fall is N1 over N0 with both gates on v33; a rise is P1 under P0 with gp at v33.
proc vinstack::slew::deck {corner edge stack levels} {
    set v33 [vinstack::corners::value $corner v33]
    set v66 [vinstack::corners::value $corner v66]
    set nfet [vinstack::devices::model nfet]
    set pfet [vinstack::devices::model pfet]
    set lines [list "* vinstack slew-check: $edge at $corner" [vinstack::corners::header $corner]]
    lappend lines "vv33 v33 0 $v33" "vv66 v66 0 $v66"
    set prints {}
    set index 0
    foreach level $levels {
        incr index
        lappend lines "vcath_$index cath_$index 0 $level"
        switch -- $edge {
            fall {
                lappend lines \
                    "xn1_$index cath_$index v33 nm_$index nm_$index $nfet [size [dict get $stack n1]]" \
                    "xn0_$index nm_$index v33 0 0 $nfet [size [dict get $stack n0]]"
                lappend prints "let current_$index = -i(vcath_$index)"
            }
            rise {
                lappend lines \
                    "xp1_$index cath_$index v33 pm_$index v66 $pfet [size [dict get $stack p1]]" \
                    "xp0_$index pm_$index v33 v66 v66 $pfet [size [dict get $stack p0]]"
                lappend prints "let current_$index = i(vcath_$index)"
            }
            default {
                error "no edge $edge; the edges are fall and rise"
            }
        }
        lappend prints "print current_$index"
    }
    lappend lines ".control" "op" {*}$prints ".endc" ".end"
    return [join $lines "\n"]
}

# Run one edge's dc deck in its folder and return the currents into cath at the levels, A
proc vinstack::slew::currents {folder corner edge stack levels} {
    set names {}
    for {set index 1} {$index <= [llength $levels]} {incr index} {
        lappend names current_$index
    }
    set values [vinstack::runner::run $folder $edge [deck $corner $edge $stack $levels] $names]
    return [lmap name $names {dict get $values $name}]
}

# Return the capacitances of the edge model at one corner, F, and the levels that bound the
# inner nodes, V. pm follows cath down through P1 until P1's source is one threshold above v33,
# and nm follows cath up through N1 until N1's source is one threshold below v33.
proc vinstack::slew::nodes {root corner stack} {
    foreach kind {nfet pfet} {
        foreach column {cgg0_ff_um cggon_ff_um cgd_ff_um cdb0_ff_um cdbr_ff_um vth_v} {
            set figure(${kind}_$column) [vinstack::devices::figure $root $corner $kind $column]
        }
    }
    foreach device {n0 n1 p1 p0} {
        if {![dict exists $stack $device]} {
            error "the slew check needs the width of $device"
        }
        set w($device) [dict get $stack $device]
    }
    set v33 [vinstack::corners::value $corner v33]
    set load [expr {[vinstack::corners::value $corner c_spad]
        + [vinstack::corners::value $corner c_pad]}]
    set fF 1e-15

    # cath: the load, and the drain junctions and overlaps of N1 and P1
    set cath [expr {$load + $fF * (
        $w(n1) * ($figure(nfet_cdbr_ff_um) + $figure(nfet_cgd_ff_um))
        + $w(p1) * ($figure(pfet_cdbr_ff_um) + $figure(pfet_cgd_ff_um)))}]

    # pm: P0's drain junction and overlap, P1's source junction, overlap and channel
    set pm [expr {$fF * (
        $w(p0) * ($figure(pfet_cdb0_ff_um) + $figure(pfet_cgd_ff_um))
        + $w(p1) * ($figure(pfet_cdb0_ff_um) + $figure(pfet_cgd_ff_um)
            + $figure(pfet_cggon_ff_um) - $figure(pfet_cgg0_ff_um)))}]

    # nm: N0's drain junction and overlap, N1's source overlap and channel
    set nm [expr {$fF * (
        $w(n0) * ($figure(nfet_cdb0_ff_um) + $figure(nfet_cgd_ff_um))
        + $w(n1) * ($figure(nfet_cgd_ff_um)
            + $figure(nfet_cggon_ff_um) - $figure(nfet_cgg0_ff_um)))}]

    return [dict create cath $cath pm $pm nm $nm \
        pm_floor [expr {$v33 + $figure(pfet_vth_v)}] nm_ceiling [expr {$v33 - $figure(nfet_vth_v)}]]
}

# Return the current at a level between the first and last points, interpolated linearly
proc vinstack::slew::current_at {level levels currents} {
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] \
            from [lrange $currents 0 end-1] to [lrange $currents 1 end] {
        if {$level <= $high} {
            return [expr {$from + ($to - $from) * ($level - $low) / ($high - $low)}]
        }
    }
    return [lindex $currents end]
}

# Return the time (s) and slew (V/ns) of one edge between the bench's 20 and 80 % levels.
# currents (A) flow at the 20, 50 and 80 % levels, load (F) is on cath over the whole edge, and
# each entry of inner is {capacitance lower upper}: a node that follows cath only while cath is
# between those two levels.
proc vinstack::slew::edge_time {low high currents load {inner {}}} {
    foreach {name value} [list low $low high $high load $load] {
        if {![string is double -strict $value]} {
            error "the $name of the edge is not a number: $value"
        }
    }
    if {!($load > 0)} {
        error "a load of $load F takes no time to move"
    }
    if {!($high > $low)} {
        error "the high level $high V is not above the low level $low V"
    }
    if {[llength $currents] != 3} {
        error "the edge needs the currents at three levels, not [llength $currents]"
    }
    foreach current $currents {
        if {![string is double -strict $current] || !($current > 0)} {
            error "a current of $current A never moves cath"
        }
    }
    set levels [points $low $high]
    lassign $levels v20 v50 v80
    lassign $currents i20 i50 i80

    # Integrate the load by Simpson's rule over the three points
    set load_time [expr {$load * ($v80 - $v20) / 6.0 * (1.0 / $i20 + 4.0 / $i50 + 1.0 / $i80)}]

    # Add each inner node over its part of the span, by the trapezoid rule on each half
    set inner_time 0.0
    foreach node $inner {
        lassign $node capacitance lower upper
        set from [expr {max($lower, $v20)}]
        set to [expr {min($upper, $v80)}]
        if {$to <= $from} {
            continue
        }
        set bounds [list $from]
        if {$v50 > $from && $v50 < $to} {
            lappend bounds $v50
        }
        lappend bounds $to
        foreach a [lrange $bounds 0 end-1] b [lrange $bounds 1 end] {
            set from_current [current_at $a $levels $currents]
            set to_current [current_at $b $levels $currents]
            set inner_time [expr {$inner_time
                + $capacitance * ($b - $a) / 2.0 * (1.0 / $from_current + 1.0 / $to_current)}]
        }
    }

    set time [expr {$load_time + $inner_time}]
    return [dict create time_s $time slew_vns [expr {0.6 * ($high - $low) / $time / 1e9}] \
        load_s $load_time inner_s $inner_time]
}

# Return the error of a hand slew against the bench's, percent
proc vinstack::slew::error_pct {hand bench} {
    if {!($bench > 0)} {
        error "the bench slew is $bench V/ns, so there is no edge to compare"
    }
    return [expr {100.0 * ($hand - $bench) / $bench}]
}

# Return the low and high levels of one edge from the bench figures, and the inner node that
# follows cath over part of it
proc vinstack::slew::edge_setup {edge bench nodes} {
    switch -- $edge {
        fall {
            set low [dict get $bench fall_low_v]
            set high [dict get $bench fall_high_v]
            set inner [list [list [dict get $nodes pm] [dict get $nodes pm_floor] $high]]
        }
        rise {
            set low [dict get $bench rise_low_v]
            set high [dict get $bench rise_high_v]
            set inner [list [list [dict get $nodes nm] $low [dict get $nodes nm_ceiling]]]
        }
        default {
            error "no edge $edge; the edges are fall and rise"
        }
    }
    return [list $low $high $inner]
}

# Compare the hand slews of both edges with a stack bench log, and print the figures
proc vinstack::slew::check {root corner log} {
    variable figures
    vinstack::corners::get $corner
    set bench [vinstack::model::bench_figures $log $figures]
    source [file join $root data widths.tcl]
    set stack [dict get $widths hv_stack]
    set nodes [nodes $root $corner $stack]

    # Name the folder after the log: the samples' post scripts run at once and must not share one
    set folder [file join $root build vinstack slew $corner-[vinstack::log_tag $log]]

    # Work out both edges before printing, so that a failure leaves no figure
    set lines {}
    set result [dict create]
    foreach edge {fall rise} words [list \
            [list pull-down pm above [dict get $nodes pm_floor]] \
            [list pull-up nm below [dict get $nodes nm_ceiling]]] {
        lassign [edge_setup $edge $bench $nodes] low high inner
        set levels [points $low $high]
        set currents [currents $folder $corner $edge $stack $levels]
        set hand [edge_time $low $high $currents [dict get $nodes cath] $inner]
        set slew [dict get $hand slew_vns]
        set error [error_pct $slew [dict get $bench slew_${edge}_vns]]
        dict set result $edge [dict merge $hand [dict create error_pct $error currents $currents]]

        # Report the currents, the capacitances and the figures
        lassign $words path inner_name side bound
        set readings [lmap level $levels current $currents {
            format "%.3f mA at %.3f V" [expr {$current * 1e3}] $level
        }]
        lappend lines "slew-check: $edge $path, [join $readings {, }]"
        lappend lines [format "slew-check: %s %.1f fF on cath, %.1f fF on %s %s %.3f V, %.1f + %.1f ps" \
            $edge [expr {[dict get $nodes cath] * 1e15}] [expr {[dict get $nodes $inner_name] * 1e15}] \
            $inner_name $side $bound \
            [expr {[dict get $hand load_s] * 1e12}] [expr {[dict get $hand inner_s] * 1e12}]]
        lappend lines [format "slew_%s_hand_vns = %.4f" $edge $slew]
        lappend lines [format "slew_%s_hand_error_pct = %.3f" $edge $error]
    }

    puts [join $lines "\n"]
    return $result
}
