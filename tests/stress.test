# Stress check

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root checks stress.tcl]

set cases [file join $::root tests cases stress]
set limits_path [file join $::root spec stress_limits.tsv]

# Return margin, device and pair of the worst device in a case
proc worst {deck raw {limits_path ""}} {
    global cases
    if {$limits_path eq ""} {
        set limits_path $::limits_path
    }
    set limits [stress::read_limits $limits_path]
    set devices [stress::devices [file join $cases $deck] $limits]
    set result [lindex [stress::margins $devices $limits [stress::read_raw [file join $cases $raw]]] 0]
    lassign $result margin name model pair peak limit at
    return [list [format %.6f $margin] $name $pair]
}

# Each rating, just past and just inside, for both devices
foreach {kind deck} {nfet nfet.spice pfet pfet.spice} {
    foreach {rating pair past inside} {
        gate VGS -0.010000 0.010000
        drain VDS -0.010000 0.010000
        bulk VSB -0.010000 0.010000
    } {
        test stress-$kind-$rating-past "$kind just past its $rating rating" -body {
            worst $deck ${kind}_${rating}_past.raw
        } -result [list $past x1 $pair]
        test stress-$kind-$rating-inside "$kind just inside its $rating rating" -body {
            worst $deck ${kind}_${rating}_inside.raw
        } -result [list $inside x1 $pair]
    }
}

# Known waveform
test stress-known-waveform "gate ramp to 4.5 V gives 1.0 V margin at 2.5 ns" -body {
    set limits [stress::read_limits $limits_path]
    set devices [stress::devices [file join $cases nfet.spice] $limits]
    lassign [lindex [stress::margins $devices $limits [stress::read_raw [file join $cases nfet_ramp.raw]]] 0] \
        margin name model pair peak limit at
    format "%.6f %s %.3g" $margin $pair $at
} -result {1.000000 VGS 2.5e-09}

# Source and drain trade roles: the source is the pfet's higher terminal at each instant
test stress-pfet-roles "a pfet's source follows the higher terminal" -body {
    worst pfet.spice pfet_roles.raw
} -result {2.500000 x1 VGB}

test stress-pfet-swapped "naming source and drain the other way gives the same margin" -body {
    expr {[lindex [worst pfet.spice pfet_roles.raw] 0] == [lindex [worst pfet_swapped.spice pfet_roles.raw] 0]}
} -result 1

# The worse of two devices, in both orders
test stress-two-second-worse "the second device is worse" -body {
    worst two_x2_worse.spice two_x2_worse.raw
} -result {0.500000 x2 VGS}

test stress-two-first-worse "the first device is worse" -body {
    worst two_x2_worse.spice two_x1_worse.raw
} -result {0.500000 x1 VGS}

test stress-two-reversed "the same devices listed the other way round" -body {
    worst two_x2_worse_reversed.spice two_x2_worse.raw
} -result {0.500000 x2 VGS}

# Hierarchy, continuation lines, control blocks and kit includes
test stress-hierarchy "devices inside instances get flat names and nets" -body {
    set limits [stress::read_limits $limits_path]
    set devices [stress::devices [file join $cases hier.spice] $limits]
    list [lsort [lmap device $devices {lindex $device 0}]] [worst hier.spice hier.raw]
} -result {{xl.xa xl.xb xu.xa xu.xb} {2.000000 xl.xa VGB}}

# Devices the table does not rate
test stress-nokit "a MOS model missing from the table fails and is named" -body {
    stress::devices [file join $cases nokit.spice] [stress::read_limits $limits_path]
} -returnCodes error -result {x1 is a MOS device of model nokit_nfet, which the stress limits do not rate}

test stress-unrated-kit-mos "a kit MOS device missing from the table fails" -body {
    stress::devices [file join $cases unrated_kit_mos.spice] [stress::read_limits $limits_path]
} -returnCodes error -result {x1 is a MOS device of model sky130_fd_pr__nfet_20v0, which the stress limits do not rate}

test stress-cap-var "a MOS varactor across 7.26 V fails" -body {
    set status [catch {exec tclsh [file join $::root checks stress.tcl] \
        [file join $cases cap_var.spice] [file join $cases cap_var.raw] $limits_path} output]
    list $status [string match *stress_margin_v* $output] [string match *sky130_fd_pr__cap_var_lvt* $output]
} -result {1 0 1}

test stress-rf-nfet-past "an rf nfet with its gate past 5.5 V fails" -body {
    set status [catch {exec tclsh [file join $::root checks stress.tcl] \
        [file join $cases rf_nfet.spice] [file join $cases rf_nfet_gate_past.raw] $limits_path} output]
    list $status [string match *stress_margin_v* $output] [string match "*x1 is a MOS device of model sky130_fd_pr__rf_nfet_g5v0d10v5_am10w3p00l0p50*" $output]
} -result {1 0 1}

test stress-rf-nfet-inside "an rf nfet fails even inside 5.5 V, because the table does not rate it" -body {
    worst rf_nfet.spice nfet_gate_inside.raw
} -returnCodes error -match glob -result {*sky130_fd_pr__rf_nfet_g5v0d10v5_am10w3p00l0p50, which the stress limits do not rate}

# Kit devices left unjudged
test stress-passives "MIM capacitor and resistors at 7.26 V are not judged" -body {
    set limits [stress::read_limits $limits_path]
    set devices [stress::devices [file join $cases passives.spice] $limits]
    list [lmap device $devices {lindex $device 0}] [worst passives.spice passives.raw]
} -result {x1 {1.000000 x1 VGS}}

test stress-unjudged-kinds "each unjudged kind is named by its own list" -body {
    lmap model {
        sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__cap_mim_m3_1
        sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield sky130_fd_pr__diode_pw2nd_05v5
        sky130_fd_pr__ind_05_125 sky130_fd_pr__cap_var_lvt sky130_fd_pr__rf_nfet_01v8_b
        sky130_fd_pr__npn_05v5_w1p00l1p00
    } {stress::unjudged_kind $model}
} -result {resistor mim vpp diode inductor {} {} {}}

# Inputs that must fail
test stress-unknown-device "a device that is neither MOS nor passive fails" -body {
    stress::devices [file join $cases npn.spice] [stress::read_limits $limits_path]
} -returnCodes error -match glob -result {x1 uses sky130_fd_pr__npn_05v5_w1p00l1p00, which is neither*}

test stress-no-table "a missing limits table fails" -body {
    stress::read_limits [file join $cases no_such_table.tsv]
} -returnCodes error -match glob -result {no stress limits file*}

test stress-no-netlist "a missing netlist fails" -body {
    stress::devices [file join $cases no_such_deck.spice] [stress::read_limits $limits_path]
} -returnCodes error -match glob -result {no netlist*}

test stress-no-voltages "a missing voltage file fails" -body {
    stress::read_raw [file join $cases no_such.raw]
} -returnCodes error -match glob -result {no voltage file*}

test stress-truncated "a truncated voltage file fails" -body {
    stress::read_raw [file join $cases truncated.raw]
} -returnCodes error -match glob -result {*truncated*}

test stress-garbled "a garbled voltage file fails" -body {
    stress::read_raw [file join $cases garbled.raw]
} -returnCodes error -match glob -result {*not a number*}

test stress-missing-node "a node missing from the voltage file fails" -body {
    worst hier.spice hier_no_mid.raw
} -returnCodes error -match glob -result {*has no node xu.mid*}

test stress-command-fails "the command exits 1 on a bad input and prints no margin" -body {
    set status [catch {exec tclsh [file join $::root checks stress.tcl] \
        [file join $cases nokit.spice] [file join $cases nfet_gate_past.raw] $limits_path} output]
    list $status [string match *stress_margin_v* $output]
} -result {1 0}

test stress-command-prints "the command prints the margin and the worst device" -body {
    exec tclsh [file join $::root checks stress.tcl] [file join $cases nfet.spice] \
        [file join $cases nfet_gate_past.raw] $limits_path
} -match glob -result "*stress_margin_v = -0.01*stress worst: x1 (sky130_fd_pr__nfet_g5v0d10v5, d g s b on d g s b) |VGS| reaches 5.51 V*"

cleanupTests
