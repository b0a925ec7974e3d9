# Stress margin per time window

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root benches stress_windows.tcl]

set cases [file join $::root tests cases stress_windows]
set stress_cases [file join $::root tests cases stress]
set limits_path [file join $::root spec stress_limits.tsv]
set script [file join $::root benches stress_windows.tcl]

# Run the script and return its status and output
proc run {deck raw args} {
    set status [catch {exec tclsh $::script $deck $raw $::limits_path {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    foreach line [split $output "\n"] {
        puts "    $line"
    }
    return [list $status $output]
}

# Return each window's figure and worst device, in printed order
proc figures {deck raw args} {
    lassign [run $deck $raw {*}$args] status output
    if {$status} {
        return "failed: [lindex [split [string trim $output] "\n"] end]"
    }
    set result {}
    foreach line [split $output "\n"] {
        if {[regexp {^stress_(\w+)_v = (\S+)$} $line -> name margin]} {
            lappend result $name [format %.6f $margin]
        } elseif {[regexp {^stress (\w+) worst: (\S+) } $line -> name device]} {
            lappend result $device
        }
    }
    return $result
}

set two [file join $cases two.spice]
set swap [file join $cases two_swap.raw]

# Each window finds its own worst device
test stress-windows-own-worst "the early window's worst is x1 and the late one's is x2" -body {
    figures $two $swap early=0:1.5e-9 late=1.5e-9:3e-9
} -result {early 0.500000 x1 late 0.300000 x2}

test stress-windows-listed-late-first "listing the windows the other way round changes nothing but the order" -body {
    figures $two $swap late=1.5e-9:3e-9 early=0:1.5e-9
} -result {late 0.300000 x2 early 0.500000 x1}

test stress-windows-whole "a window over the whole transient gives the worst of all" -body {
    figures $two $swap all=0:3e-9
} -result {all 0.300000 x2}

# Edges: a point on an edge belongs to the window
test stress-windows-edge-in "a window ending on the peak's point includes it" -body {
    figures $two $swap early=0:1e-9
} -result {early 0.500000 x1}

test stress-windows-edge-out "a window ending just before the peak's point leaves it out" -body {
    figures $two $swap early=0:0.99e-9
} -result {early 5.500000 x1}

test stress-windows-known-waveform "the gate ramp's late window peaks at 4.5 V" -body {
    figures [file join $stress_cases nfet.spice] [file join $stress_cases nfet_ramp.raw] \
        rise=0:2e-9 peak=2e-9:4e-9
} -result {rise 2.500000 x1 peak 1.000000 x1}

# Specs that must fail
test stress-windows-none "no window fails" -body {
    windows::parse {}
} -returnCodes error -result {no window given}

test stress-windows-garbled "a window without times fails" -body {
    windows::parse {early}
} -returnCodes error -result {window early is not NAME=FROM:TO}

test stress-windows-not-number "a time that is not a number fails" -body {
    windows::parse {early=0:1u}
} -returnCodes error -result {window early: 1u is not a time in seconds}

test stress-windows-reversed "a window that ends before it starts fails" -body {
    windows::parse {early=2e-9:1e-9}
} -returnCodes error -result {window early ends before it starts}

test stress-windows-twice "a name given twice fails" -body {
    windows::parse {early=0:1e-9 early=1e-9:2e-9}
} -returnCodes error -result {window early is given twice}

test stress-windows-empty "a window outside the transient fails" -body {
    figures $two $swap early=0:1e-9 after=5e-9:6e-9
} -result {failed: stress windows: no point of the transient lies from 5e-9 to 6e-9 s}

test stress-windows-no-voltages "a missing voltage file fails" -body {
    figures $two [file join $cases no_such.raw] early=0:1e-9
} -match glob -result {failed: stress windows: no voltage file *}

test stress-windows-garbled-voltages "a garbled voltage file fails" -body {
    figures [file join $stress_cases nfet.spice] [file join $stress_cases garbled.raw] early=0:1e-9
} -match glob -result {failed: stress windows: *not a number*}

test stress-windows-command-fails "the command exits 1 on a bad input and prints no figure" -body {
    lassign [run $two $swap early=0:1e-9 late=1e-9] status output
    list $status [regexp {stress_\w+_v =} $output]
} -result {1 0}

cleanupTests
