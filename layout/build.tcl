# Layout build

set here [file dirname [file normalize [info script]]]
source [file join $here hv_stack.tcl]
source [file join $here ls_3v3.tcl]
source [file join $here ls_6v6.tcl]
source [file join $here clamp.tcl]
source [file join $here sense.tcl]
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

# Draw ls_3v3
puts "layout: ls_3v3"
load ls_3v3 -silent
units microns
snap internal
ls_3v3::draw $widths
select top cell
puts "layout: ls_3v3 box [box values]"
writeall force ls_3v3

# Draw ls_6v6
puts "layout: ls_6v6"
load ls_6v6 -silent
units microns
snap internal
ls_6v6::draw $widths
select top cell
puts "layout: ls_6v6 box [box values]"
writeall force ls_6v6

# Draw the clamp
puts "layout: clamp"
load clamp -silent
units microns
snap internal
clamp::draw $widths
select top cell
puts "layout: clamp box [box values]"
writeall force clamp
# Draw sense
puts "layout: sense"
load sense -silent
units microns
snap internal
sense::draw $widths
select top cell
puts "layout: sense box [box values]"
writeall force sense
quit -noprompt
