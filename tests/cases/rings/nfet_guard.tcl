# nfet_guard: one nfet_01v8 from the kit's generator, its guard ring drawn inside the device cell

proc draw_cell {} {
    drc off
    cellname rename (UNNAMED) nfet_guard
    load nfet_guard

    box 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {guard 1}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M1 {*}$params

    gds write nfet_guard.gds
}

if {[catch draw_cell message]} {
    puts stderr "nfet_guard: $message"
    exit 1
}
quit -noprompt
