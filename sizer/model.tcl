# Stack model

namespace eval vinstack::model {
    # Integration steps over P0's gate edge
    variable steps 2000
}

# Return the per-um figures the model needs at one corner
proc vinstack::model::figures {root corner} {
    set result [dict create]
    foreach {kind column} {
        pfet ron_w_kohm_um pfet vth_v pfet cgd_ff_um pfet cgg0_ff_um pfet cggon_ff_um pfet cdb0_ff_um
        nfet cgd_ff_um nfet cdbr_ff_um
    } {
        dict set result ${kind}_$column [vinstack::devices::figure $root $corner $kind $column]
    }
    return $result
}

# Predict cath's high level after P0 turns off.
# widths holds n0 n1 p1 p0 in um; edge is the time gp takes to rise from v33 to v66, s.
# P0's channel conducts until its overdrive is gone, so during the edge the drain node takes
# charge through the overlap and half the channel capacitance and loses it back through the
# channel; after that only the overlap couples (the lumped charge-injection model of a switch).
proc vinstack::model::cath_high {root corner widths edge} {
    variable steps
    set f [figures $root $corner]
    set v33 [vinstack::corners::value $corner v33]
    set v66 [vinstack::corners::value $corner v66]
    set load [expr {[vinstack::corners::value $corner c_spad] + [vinstack::corners::value $corner c_pad]}]
    foreach device {n1 p1 p0} {
        if {![dict exists $widths $device]} {
            error "the model needs the width of $device"
        }
        set w($device) [dict get $widths $device]
    }
    if {$edge <= 0} {
        error "the gate edge must be longer than 0 s"
    }

    # Capacitance on cath and pm, F: load, N1 and P1 drains, both cascode overlaps,
    # P1's channel to its gate, P1's source and P0's drain, P0's overlap
    set fF 1e-15
    set overlap [expr {[dict get $f pfet_cgd_ff_um] * $w(p0) * $fF}]
    set channel [expr {([dict get $f pfet_cggon_ff_um] - [dict get $f pfet_cgg0_ff_um]) * $w(p0) * $fF}]
    set node [expr {$load \
        + $w(n1) * ([dict get $f nfet_cdbr_ff_um] + [dict get $f nfet_cgd_ff_um]) * $fF \
        + $w(p1) * (2 * [dict get $f pfet_cdb0_ff_um] + 2 * [dict get $f pfet_cgd_ff_um]) * $fF \
        + $w(p1) * ([dict get $f pfet_cggon_ff_um] - [dict get $f pfet_cgg0_ff_um]) * $fF \
        + $w(p0) * [dict get $f pfet_cdb0_ff_um] * $fF + $overlap}]

    # P0's on-resistance falls with its overdrive, from its value at |Vgs| = v33
    set swing [expr {$v66 - $v33}]
    set threshold [dict get $f pfet_vth_v]
    set drive [expr {$swing - $threshold}]
    if {$drive <= 0} {
        error "P0 is never on at $corner: |Vgs| $swing V against a threshold of $threshold V"
    }
    set ron [expr {[dict get $f pfet_ron_w_kohm_um] * 1e3 / $w(p0)}]
    set rate [expr {$swing / $edge}]

    # Integrate the drain node over the edge
    set kick 0.0
    set step [expr {double($edge) / $steps}]
    for {set n 0} {$n < $steps} {incr n} {
        set overdrive [expr {$drive - $rate * ($n + 0.5) * $step}]
        if {$overdrive > 0} {
            set current [expr {($overlap + $channel / 2) * $rate - $kick * $overdrive / ($ron * $drive)}]
        } else {
            set current [expr {$overlap * $rate}]
        }
        set kick [expr {$kick + $current * $step / $node}]
    }
    return [dict create v_high [expr {$v66 + $kick}] kick $kick node_ff [expr {$node / $fF}]]
}

# Return the named figures of a bench log as a dict; each must be a number
proc vinstack::model::bench_figures {log names} {
    if {![file exists $log]} {
        error "no bench log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    # Take finite numbers only; string is double also passes nan and inf
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]
                || ![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$log prints no number for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# Compare the predicted kick with a stack bench log, and print the model error
proc vinstack::model::kick_error {root corner log} {
    array set value [bench_figures $log {cath_high_v gate_edge_ns}]
    source [file join $root data widths.tcl]
    set prediction [cath_high $root $corner [dict get $widths hv_stack] [expr {$value(gate_edge_ns) * 1e-9}]]
    set v66 [vinstack::corners::value $corner v66]
    set simulated [expr {$value(cath_high_v) - $v66}]

    # A kick of nothing, or one of the wrong sign, gives a large error rather than a division by 0
    if {abs($simulated) < 1e-6} {
        set simulated [expr {$simulated < 0 ? -1e-6 : 1e-6}]
    }
    set error [expr {100.0 * ([dict get $prediction kick] - $simulated) / $simulated}]
    puts [format "cath_high_model_v = %.5f" [dict get $prediction v_high]]
    puts [format "kick_error_pct = %.3f" $error]
    return $error
}
