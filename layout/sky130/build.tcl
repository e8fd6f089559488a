set layout_cells {counterclk membit dumbit graybit bitslice}

# Magic in batch mode exits 0 after a Tcl error, so every step is caught.
if {[catch {
    source layout/sky130/params.tcl
    source layout/sky130/lib.tcl
    foreach name $layout_cells {
        source layout/sky130/$name.tcl
    }
    set scratch [file join /tmp cotally-layout-[pid]]
    file mkdir $scratch build/gds
    units internal
    snap internal

    foreach role [lsort [array names size]] {
        device $role
    }
    foreach name $layout_cells {
        plan_cell $name
    }
    setup_frame
    foreach name $layout_cells {
        draw_cell $name
    }
    foreach name $layout_cells {
        write_gds $name build/gds
    }

    file delete -force $scratch
    puts "layout: wrote $layout_cells"
} message]} {
    puts stderr "layout: build failed: $message"
    puts stderr $::errorInfo
    if {[info exists scratch]} {
        file delete -force $scratch
    }
    exit 1
}
exit 0
