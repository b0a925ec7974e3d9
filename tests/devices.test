# Device table hand checks

source [file join [file dirname [info script]] lib.tcl]
lappend auto_path [file join $::root sizer]
package require vinstack

# Return the row of a table for one device and width
proc table_row {corner kind width} {
    foreach row [vinstack::devices::read_table $::root $corner] {
        if {[dict get $row device] eq [vinstack::devices::model $kind] && [dict get $row w_um] == $width} {
            return $row
        }
    }
    error "no $kind of $width um at $corner"
}

# Run a deck at a corner through the sizer's runner
proc run_at {corner name body expect} {
    set deck "* hand check: $name\n[vinstack::corners::header $corner]\n$body\n.end"
    return [vinstack::runner::run [work_folder devices $name] $name $deck $expect]
}

# Return the model parameters of one device at a corner, from ngspice's showmod
proc model_parameters {corner kind names} {
    set model [vinstack::devices::model $kind]
    set deck "* model parameters\n[vinstack::corners::header $corner]\n"
    append deck "vd d 0 0\nvg g 0 0\nx1 d g 0 0 $model [vinstack::devices::geometry 4.5 1]\n"
    append deck ".control\nop\nshowmod m.x1.m$model : [join $names { }]\n.endc\n.end"
    set folder [work_folder devices showmod_${corner}_$kind]
    vinstack::runner::prepare $folder showmod $deck
    exec {*}[vinstack::runner::command $folder showmod]
    set channel [open [file join $folder showmod.log]]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^\\s*[string tolower $name]\\s+(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "showmod printed no $name for $model at $corner"
        }
        dict set result $name $value
    }
    return $result
}

# Ron x W against an RC discharge: 1 pF from 50 mV through the device to ground
foreach kind {nfet pfet} {
    test devices-ron-rc-$kind "$kind Ron x W at tt agrees with an RC discharge within 5 %" -body {
        set v33 [vinstack::corners::value tt v33]
        set sign [expr {$kind eq "nfet" ? 1 : -1}]
        set model [vinstack::devices::model $kind]
        set body "vg g 0 [expr {$sign * $v33}]\nx1 d g 0 0 $model [vinstack::devices::geometry 4.5 1]\n"
        append body "c1 d 0 1p\n.ic v(d)=[expr {$sign * 0.05}]\n.tran 1p 5n\n.control\nrun\n"
        append body "meas tran tau when v(d)=[expr {$sign * 0.05 / exp(1)}]\nprint tau\n.endc"
        set tau [dict get [run_at tt ron_rc_$kind $body {tau}] tau]
        set rc [expr {$tau / 1e-12 * 4.5 / 1000}]
        set table [dict get [table_row tt $kind 4.5] ron_w_kohm_um]
        set error [expr {abs($rc - $table) / $table}]
        if {$error > 0.05} {
            error "RC discharge gives $rc kohm um, the table $table"
        }
        return ok
    } -result ok
}

# Cgg against Cox W L plus overlap, from the model's own oxide thickness
test devices-cgg-oxide "nfet Cgg at tt agrees with Cox W L plus overlap within 25 %" -body {
    set p [model_parameters tt nfet {toxe epsrox cgdo cgso}]
    set cox [expr {[dict get $p epsrox] * 8.854e-12 / [dict get $p toxe] * 1e3}]
    set hand [expr {$cox * 0.5 + ([dict get $p cgdo] + [dict get $p cgso]) * 1e9}]
    set table [dict get [table_row tt nfet 4.5] cggon_ff_um]
    if {abs($table - $hand) / $hand > 0.25} {
        error "Cox W L plus overlap gives $hand fF/um, the table $table"
    }
    return ok
} -result ok

# Cdb against the junction's area and perimeter terms
test devices-cdb-junction "nfet Cdb at 0 V agrees with area and perimeter terms within 20 %" -body {
    set p [model_parameters tt nfet {cjd cjswd cjswgd}]
    set width 4.5
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    set hand [expr {([dict get $p cjd] * 1e3 * $area + [dict get $p cjswd] * 1e9 * ($perimeter - $width) \
        + [dict get $p cjswgd] * 1e9 * $width) / $width}]
    set table [dict get [table_row tt nfet 4.5] cdb0_ff_um]
    if {abs($table - $hand) / $hand > 0.2} {
        error "area and perimeter give $hand fF/um, the table $table"
    }
    return ok
} -result ok

# The pfet is the weaker device at every corner
foreach corner [vinstack::corners::names] {
    test devices-pfet-weaker-$corner "pfet Ron x W above the nfet's at $corner" -body {
        expr {[vinstack::devices::figure $::root $corner pfet ron_w_kohm_um] > [vinstack::devices::figure $::root $corner nfet ron_w_kohm_um]}
    } -result 1
}

# Every committed table has both devices at every width
foreach corner [vinstack::corners::names] {
    test devices-table-$corner "the $corner table has both devices at every swept width" -body {
        llength [vinstack::devices::read_table $::root $corner]
    } -result [expr {[llength $vinstack::devices::widths]}]
}

cleanupTests
