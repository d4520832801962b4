# nokit_device: a device the kit's generator does not know, so Magic stops with an error

proc draw_cell {} {
    drc off
    cellname rename (UNNAMED) nokit_device
    load nokit_device

    box 0 0 0 0
    magic::gencell sky130::nokit_nfet M1

    gds write nokit_device.gds
}

if {[catch draw_cell message]} {
    puts stderr "nokit_device: $message"
    exit 1
}
quit -noprompt
