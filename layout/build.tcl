# Layout build

set here [file dirname [file normalize [info script]]]
source [file join $here hv_stack.tcl]
source [file join $here .. data widths.tcl]

# Draw hv_stack from the widths file
puts "layout: hv_stack"
load hv_stack -silent
units microns
snap internal
hv_stack::draw {*}[lmap device {n0 n1 p1 p0} {device_width $widths hv_stack $device}]
select top cell
puts "layout: hv_stack box [box values]"
writeall force hv_stack
quit -noprompt
