# SPAD model

source [file join [file dirname [info script]] lib.tcl]

# Run the model from 6.6 V with c_pad beside it: a photon at 1 ns, a recharge from 4 to 5 ns,
# a second photon at 8 ns. Returns the printed figures.
proc spad_run {name args} {
    set folder [work_folder spad $name]
    set channel [open [file join $folder deck.spice] w]
    puts $channel "* spad model test: $name"
    puts $channel ".include [file join $::root benches spad.spice]"
    puts $channel "Xspad cath 0 photon spad $args"
    puts $channel "Cpad cath 0 25f"
    puts $channel "Vph photon 0 pwl(0 0 1n 0 1.01n 1 1.2n 1 1.21n 0 8n 0 8.01n 1 8.2n 1 8.21n 0)"
    puts $channel "Vsrc src 0 6.6"
    puts $channel "Sch src cath ctl 0 recharge"
    puts $channel "Vctl ctl 0 pwl(0 0 4n 0 4.01n 1 5n 1 5.01n 0)"
    puts $channel ".model recharge sw vt=0.5 vh=0.1 ron=10 roff=1e12"
    puts $channel ".ic v(cath)=6.6"
    puts $channel ".tran 1p 12n 0 5p uic"
    puts $channel ".control\nrun"
    puts $channel "meas tran t_first when v(cath)=2.0 fall=1"
    puts $channel "meas tran t_second when v(cath)=2.0 fall=2"
    puts $channel "meas tran stop_v find v(cath) at=3.9n"
    puts $channel "meas tran held_v find v(cath) at=7.9n"
    puts $channel "let first_ps = (t_first - 1.005e-9) * 1e12"
    puts $channel "let second_ps = (t_second - 8.005e-9) * 1e12"
    puts $channel "print first_ps second_ps stop_v held_v\n.endc\n.end"
    close $channel
    set output [run_ngspice $folder deck.spice]
    set values [printed_values $output]
    foreach figure {first_ps second_ps stop_v held_v} {
        if {![dict exists $values $figure]} {
            error "the spad deck $name printed no $figure"
        }
    }
    return $values
}

# Return the hand time from 6.6 V to a level: r_av times 175 fF times ln((6.6 - v_bo) / (level - v_bo)), ps
proc hand_ps {r_av v_bo level} {
    return [expr {$r_av * 175e-15 * log((6.6 - $v_bo) / ($level - $v_bo)) * 1e12}]
}

# Return ok when a simulated time lies within 5 % of the hand time, or the difference
proc agrees {simulated hand} {
    set error [expr {100.0 * ($simulated - $hand) / $hand}]
    puts [format "    simulated %.1f ps, hand %.1f ps, %+.1f %%" $simulated $hand $error]
    return [expr {abs($error) <= 5.0 ? "ok" : [format "off by %+.0f %%" $error]}]
}

test spad-discharge "a photon discharges 175 fF through 1 kohm to 2.0 V in r_av C ln(5.6)" -body {
    agrees [dict get [spad_run discharge] first_ps] [hand_ps 1e3 1.0 2.0]
} -result ok

test spad-stop-level "the avalanche stops at v_bo = 1.0 V" -body {
    expr {abs([dict get [spad_run stop] stop_v] - 1.0) < 0.005}
} -result 1

test spad-stop-low "with v_bo = 0.5 V the avalanche stops at 0.5 V and takes r_av C ln(6.1 / 1.5)" -body {
    set values [spad_run stop_low v_bo=0.5]
    list [expr {abs([dict get $values stop_v] - 0.5) < 0.005}] \
        [agrees [dict get $values first_ps] [hand_ps 1e3 0.5 2.0]]
} -result {1 ok}

test spad-holds "without a photon the recharged cathode stays at 6.6 V" -body {
    expr {abs([dict get [spad_run holds] held_v] - 6.6) < 0.001}
} -result 1

test spad-second-photon "a second photon starts a second avalanche of the same length" -body {
    agrees [dict get [spad_run second] second_ps] [hand_ps 1e3 1.0 2.0]
} -result ok

# The comparison catches a factor of 2 in either direction
test spad-double-r "with r_av doubled the discharge no longer agrees with the hand value" -body {
    agrees [dict get [spad_run double_r r_av=2k] first_ps] [hand_ps 1e3 1.0 2.0]
} -result {off by +100 %}

test spad-half-c "with c_spad halved the discharge no longer agrees with the hand value" -body {
    agrees [dict get [spad_run half_c c_spad=62.5f] first_ps] [hand_ps 1e3 1.0 2.0]
} -result {off by -50 %}

test spad-agrees-edge "5.1 % off fails the comparison and 4.9 % passes" -body {
    list [agrees 105.1 100.0] [agrees 95.1 100.0]
} -result {{off by +5 %} ok}

test spad-missing-model "a deck with a model file that is not there fails" -body {
    set saved $::root
    set ::root [file join $saved no_such_folder]
    set code [catch {spad_run missing} message]
    set ::root $saved
    list $code [string match "the spad deck missing printed no*" $message]
} -result {1 1}

cleanupTests
