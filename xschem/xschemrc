# vinstack xschem set-up

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

set vinstack_root [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$vinstack_root/xschem
source $vinstack_root/layout/fingers.tcl
source $vinstack_root/data/widths.tcl

# Width and fingers of a device, for tcleval() in the schematics
proc cell_width {cell device} {
    return [device_width $::widths $cell $device]
}
proc cell_fingers {cell device} {
    return [finger_count [device_width $::widths $cell $device]]
}
