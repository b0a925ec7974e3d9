# Device tables

namespace eval vinstack::devices {
    # Swept widths in um, with the fingers the layout would use
    variable widths {1.0 1 4.5 1 9.0 2 27.0 6}
    variable length 0.5

    # Drain-source voltage for Ron, V
    variable vds_small 0.05

    # Frequency of the capacitance measurements, Hz
    variable frequency 1e6

    # Table columns after device, width and fingers
    variable columns {ron_w_kohm_um idsat_ua_um cgg0_ff_um cggon_ff_um cgd_ff_um cdb0_ff_um cdbr_ff_um vth_v}

    variable kinds {nfet pfet}
}

# Return the model name of a device kind
proc vinstack::devices::model {kind} {
    return sky130_fd_pr__${kind}_g5v0d10v5
}

# Return the instance parameters of a device as the schematics write them
proc vinstack::devices::geometry {width fingers} {
    variable length
    set each [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    return [format "w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g" $width $length $fingers \
        [expr {$drains * $each * 0.29}] [expr {$sources * $each * 0.29}] \
        [expr {2 * $drains * ($each + 0.29)}] [expr {2 * $sources * ($each + 0.29)}]]
}

# Return the deck that measures one device kind at one corner
proc vinstack::devices::deck {corner kind} {
    variable widths
    variable vds_small
    variable frequency
    set v33 [vinstack::corners::value $corner v33]
    set sign [expr {$kind eq "nfet" ? 1 : -1}]
    set model [model $kind]
    set lines [list "* vinstack devices: $kind at $corner" [vinstack::corners::header $corner]]
    set prints {}
    set index 0
    foreach {width fingers} $widths {
        incr index
        set size [geometry $width $fingers]

        # Bias points: gate, drain, and which source carries the AC signal
        foreach {name gate drain ac} [list \
                ron $v33 $vds_small none \
                sat $v33 $v33 none \
                cg0 0 0 gate \
                cgon $v33 0 gate \
                cdb0 0 0 drain \
                cdbr 0 $v33 drain] {
            set tag ${name}_$index
            set gate_ac [expr {$ac eq "gate" ? " ac 1" : ""}]
            set drain_ac [expr {$ac eq "drain" ? " ac 1" : ""}]
            lappend lines "vg_$tag g_$tag 0 dc [expr {$sign * $gate}]$gate_ac"
            lappend lines "vd_$tag d_$tag 0 dc [expr {$sign * $drain}]$drain_ac"
            lappend lines "vb_$tag b_$tag 0 dc 0"
            lappend lines "x_$tag d_$tag g_$tag 0 b_$tag $model $size"
        }
        lappend prints \
            "let ron_w_$index = abs(v(d_ron_$index) / i(vd_ron_$index)) * $width / 1000" \
            "let idsat_$index = abs(i(vd_sat_$index)) * 1e6 / $width" \
            "let vth_$index = abs(@m.x_ron_$index.m${model}\[vth\])" \
            "print ron_w_$index idsat_$index vth_$index"
    }
    lappend lines ".control" "op" {*}$prints

    # Capacitances from the imaginary part of the AC current: gate, drain and bulk sources
    lappend lines "ac lin 1 $frequency $frequency" "let omega = 2 * pi * $frequency"
    set index 0
    foreach {width fingers} $widths {
        incr index
        set scale "1e15 / omega / $width"
        lappend lines \
            "let cgg0_$index = abs(imag(i(vg_cg0_$index))) * $scale" \
            "let cggon_$index = abs(imag(i(vg_cgon_$index))) * $scale" \
            "let cgd_$index = abs(imag(i(vd_cg0_$index))) * $scale" \
            "let cdb0_$index = abs(imag(i(vb_cdb0_$index))) * $scale" \
            "let cdbr_$index = abs(imag(i(vb_cdbr_$index))) * $scale" \
            "print cgg0_$index cggon_$index cgd_$index cdb0_$index cdbr_$index"
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Return the figures each deck must print
proc vinstack::devices::expected {} {
    variable widths
    set names {}
    set index 0
    foreach {width fingers} $widths {
        incr index
        foreach name {ron_w idsat vth cgg0 cggon cgd cdb0 cdbr} {
            lappend names ${name}_$index
        }
    }
    return $names
}

# Turn one deck's figures into table rows
proc vinstack::devices::rows {kind values} {
    variable widths
    set rows {}
    set index 0
    foreach {width fingers} $widths {
        incr index
        set row [list [model $kind] $width $fingers]
        foreach name {ron_w idsat cgg0 cggon cgd cdb0 cdbr vth} {
            lappend row [format %.5g [dict get $values ${name}_$index]]
        }
        lappend rows $row
    }
    return $rows
}

# Sweep both devices at every corner and write CORNER.tsv into a folder (data/devices by default)
proc vinstack::devices::sweep {root workers {out ""}} {
    if {$out eq ""} {
        set out [file join $root data devices]
    }
    variable columns
    variable kinds
    set jobs {}
    set keys {}
    foreach corner [vinstack::corners::names] {
        foreach kind $kinds {
            set folder [file join $root build vinstack devices $corner $kind]
            lappend jobs [list $folder devices [deck $corner $kind] [expected]]
            lappend keys [list $corner $kind]
        }
    }
    puts "devices: [llength $jobs] decks on $workers workers"
    set results [vinstack::runner::run_many $jobs $workers devices]

    # Write one table per corner
    set tables [dict create]
    foreach key $keys values $results {
        lassign $key corner kind
        dict lappend tables $corner {*}[rows $kind $values]
    }
    file mkdir $out
    dict for {corner rows} $tables {
        set path [file join $out $corner.tsv]
        set channel [open $path w]
        puts $channel "# Generated by sizer/vinstack devices from sky130A at corner $corner; do not edit."
        puts $channel [join [concat device w_um nf $columns] "\t"]
        foreach row $rows {
            puts $channel [join $row "\t"]
        }
        close $channel
        puts "devices: wrote $path"
    }
}

namespace eval vinstack::devices {
    # Tables of derived conditions, by name: swept when asked for, never committed
    variable derived {}
}

# Return the table of one corner, or of a derived condition once it has been swept
proc vinstack::devices::table_path {root corner} {
    variable derived
    if {[vinstack::corners::locked $corner]} {
        return [file join $root data devices $corner.tsv]
    }
    if {![dict exists $derived $corner]} {
        error "no device table for $corner; sweep it first"
    }
    return [dict get $derived $corner]
}

# Sweep both devices at a derived condition into a folder of its own and use that table
proc vinstack::devices::sweep_condition {root corner folder} {
    variable derived
    variable columns
    variable kinds
    if {[vinstack::corners::locked $corner]} {
        return [table_path $root $corner]
    }

    # Take the table that an earlier step of the same run swept
    set path [file join $folder $corner.tsv]
    if {[file exists $path]} {
        dict set derived $corner $path
        if {![catch {read_table $root $corner}]} {
            return $path
        }
    }

    set jobs {}
    foreach kind $kinds {
        lappend jobs [list [file join $folder $kind] devices [deck $corner $kind] [expected]]
    }
    set results [vinstack::runner::run_many $jobs 1 devices]
    set channel [open $path w]
    puts $channel "# Swept by sizer/vinstack at condition $corner; not committed."
    puts $channel [join [concat device w_um nf $columns] "\t"]
    foreach kind $kinds values $results {
        foreach row [rows $kind $values] {
            puts $channel [join $row "\t"]
        }
    }
    close $channel
    dict set derived $corner $path
    return $path
}

# Read one corner's table as a list of row dicts
proc vinstack::devices::read_table {root corner} {
    variable columns
    set path [table_path $root $corner]
    if {![file exists $path]} {
        error "no device table $path; run sizer/vinstack devices"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set header {}
    set rows {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        set fields [split $line "\t"]
        if {![llength $header]} {
            set header $fields
            if {$header ne [concat device w_um nf $columns]} {
                error "$path: unexpected columns [join $header { }]"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path: a row has [llength $fields] fields, expected [llength $header]: $line"
        }
        set row [dict create]
        foreach key $header value $fields {
            if {$key ne "device" && ![string is double -strict $value]} {
                error "$path: $key is not a number in: $line"
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# Return one figure of a device per unit width, from the row of the widest device
proc vinstack::devices::figure {root corner kind column} {
    set best {}
    foreach row [read_table $root $corner] {
        if {[dict get $row device] ne [model $kind]} continue
        if {$best eq "" || [dict get $row w_um] > [dict get $best w_um]} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "the $corner table has no [model $kind]"
    }
    if {![dict exists $best $column]} {
        error "the $corner table has no column $column"
    }
    return [dict get $best $column]
}
