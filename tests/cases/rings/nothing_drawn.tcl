# nothing_drawn: a cell written to GDS with nothing in it

proc draw_cell {} {
    drc off
    cellname rename (UNNAMED) nothing_drawn
    load nothing_drawn

    gds write nothing_drawn.gds
}

if {[catch draw_cell message]} {
    puts stderr "nothing_drawn: $message"
    exit 1
}
quit -noprompt
