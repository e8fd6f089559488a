set layout_cells {counterclk membit dumbit graybit bitslice counter comparator reset oneshot selgate frontend readport biasref}

# Magic in batch mode exits 0 after a Tcl error, so every step is caught.
if {[catch {
    foreach part {params rules netlist rows channel cells floorplan photodiode pixel} {
        source layout/sky130/$part.tcl
    }
    foreach name $layout_cells {
        source layout/sky130/$name.tcl
    }
    file mkdir build/gds
    units internal
    snap internal

    setup_frame
    foreach name $layout_cells {
        plan_cell $name
    }
    foreach name $layout_cells {
        draw_cell $name
    }
    draw_photodiode
    draw_pixel
    foreach name [list {*}$layout_cells photodiode pixel] {
        write_gds $name build/gds
    }
    puts "layout: wrote $layout_cells photodiode pixel"
} message]} {
    puts stderr "layout: build failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
