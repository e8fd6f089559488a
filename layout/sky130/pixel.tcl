# DIMENSIONS
set pixel(ring) 50          ;# guard ring width, tap, li1 and met1
set pixel(ring_gap) 54      ;# block edge to the inside of its ring
set pixel(rings_apart) 54
set pixel(ring_pitch) 140   ;# largest cut pitch along a ring
set pixel(riser) 68         ;# met3 riser width
set pixel(track) 68         ;# met4 track width
set pixel(track_pitch) 128
set pixel(via3) 64          ;# via3 with its met3 and met4 enclosure
set pixel(via3_end) 6       ;# met3 past a via3 along its riser
set pixel(m3_space) 60
set pixel(m4_space) 60
set pixel(quiet) {CLK_INT}  ;# nets that keep the tracks beside them free
set pixel(quiet_tracks) 2
set pixel(strap) 100        ;# met1 from a ring to a VSS rail
set pixel(strap_pitch) 4000
set pixel(rail_split) 10    ;# between the two VDD rails, for the mcon spacing of their contacts

# PLACEMENT
# Each instance is kept as {child x y mirrored}. A mirrored instance is
# flipped about its own VDD rail, so that its rail lies on y.
proc place_block {inst child x y mirrored} {
    global pixel_blocks frame
    if {$mirrored} {
        getcell $child v child 0 0 parent $x [expr {$y + $frame(height)}]
    } else {
        getcell $child child 0 0 parent $x $y
    }
    identify $inst
    if {[instance list exists $inst] eq ""} {
        fail "pixel: could not place $child as $inst"
    }
    set pixel_blocks($inst) [list $child $x $y $mirrored]
}

proc block_y {inst y} {
    global pixel_blocks frame
    lassign $pixel_blocks($inst) child x0 y0 mirrored
    if {$mirrored} {
        return [expr {$y0 + $frame(height) - $y}]
    }
    return [expr {$y0 + $y}]
}

# A port of an instance in pixel coordinates, as {layer x0 y0 x1 y1}.
proc block_port {inst port} {
    global pixel_blocks ports
    lassign $pixel_blocks($inst) child x0 y0 mirrored
    if {![info exists ports($child,$port)]} {
        fail "pixel: $child has no port $port"
    }
    lassign $ports($child,$port) layer px0 py0 px1 py1
    set ya [block_y $inst $py0]
    set yb [block_y $inst $py1]
    return [list $layer [expr {$x0 + $px0}] [expr {min($ya, $yb)}] [expr {$x0 + $px1}] [expr {max($ya, $yb)}]]
}

proc rect_centre {spot} {
    lassign $spot layer x0 y0 x1 y1
    return [list $layer [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# VIAS
# A stack from a met1 or met2 pin up to met3, each via with its pads.
proc stack_to_metal3 {layer x y} {
    global rule
    set v [expr {$rule(via1) / 2}]
    set pad [expr {$rule(via_pad_x) / 2}]
    if {$layer eq "metal1"} {
        rect metal1 [expr {$x - $pad}] [expr {$y - $v}] [expr {$x + $pad}] [expr {$y + $v}]
        via_at via1 $x $y $rule(via1)
    } elseif {$layer ne "metal2"} {
        fail "pixel: no stack from $layer"
    }
    via2_stack $x $y
}

# An mcon on li1 and the stack above it.
proc stack_from_li {x y} {
    global rule
    set v [expr {$rule(via1) / 2}]
    set pad [expr {$rule(via_pad_x) / 2}]
    via_at viali $x $y $rule(mcon)
    rect metal1 [expr {$x - $pad}] [expr {$y - $v}] [expr {$x + $pad}] [expr {$y + $v}]
    via_at via1 $x $y $rule(via1)
    via2_stack $x $y
}

# A met3 riser from a stack at y to a via3 on the met4 track at track.
proc riser {x y track} {
    global pixel
    set h [expr {$pixel(riser) / 2}]
    set end [expr {$pixel(via3) / 2 + $pixel(via3_end)}]
    set low [expr {min($y, $track) - $end}]
    set high [expr {max($y, $track) + $end}]

    # met3 area of at least 0.24 um2
    if {$high - $low < 2 * $pixel(riser) + 8} {
        set high [expr {$low + 2 * $pixel(riser) + 8}]
    }
    rect metal3 [expr {$x - $h}] $low [expr {$x + $h}] $high
    via_at via3 $x $track $pixel(via3)
    set t [expr {$pixel(track) / 2}]
    rect metal4 [expr {$x - $t}] [expr {$track - $t}] [expr {$x + $t}] [expr {$track + $t}]
}

# ROUTES
# A net joins its pins over one met4 track, with a met3 riser at each pin.
# A pin is {layer x y}, where layer is locali, metal1 or metal2.
proc route {net track pins} {
    global pixel
    set xs {}
    foreach pin $pins {
        lassign $pin layer x y
        if {$layer eq "locali"} {
            stack_from_li $x $y
        } else {
            stack_to_metal3 $layer $x $y
        }
        riser $x $y $track
        lappend xs $x
    }
    set t [expr {$pixel(track) / 2}]
    set xs [lsort -integer $xs]
    set x0 [expr {[lindex $xs 0] - $t}]
    set x1 [expr {[lindex $xs end] + $t}]
    if {$x1 - $x0 < 4 * $pixel(track)} {
        set x1 [expr {$x0 + 4 * $pixel(track)}]
    }
    rect metal4 $x0 [expr {$track - $t}] $x1 [expr {$track + $t}]
}

# A net whose pins share one height runs straight between them in met2.
proc row_route {net pins} {
    global rule
    set v [expr {$rule(via1) / 2}]
    set pad [expr {$rule(via_pad_x) / 2}]
    set y [lindex $pins 0 2]
    set xs {}
    foreach pin $pins {
        lassign $pin layer x height
        if {$height != $y} {
            fail "pixel: the pins of $net are not at one height"
        }
        if {$layer eq "metal1"} {
            rect metal1 [expr {$x - $pad}] [expr {$y - $v}] [expr {$x + $pad}] [expr {$y + $v}]
            via_at via1 $x $y $rule(via1)
        }
        lappend xs $x
    }
    set xs [lsort -integer $xs]
    rect metal2 [expr {[lindex $xs 0] - $pad}] [expr {$y - $v}] [expr {[lindex $xs end] + $pad}] [expr {$y + $v}]
}

# TRACKS
# Each route takes the free met4 track that keeps its risers shortest, and
# of those the highest, so that risers from the upper row stay off the
# counter. A riser must keep the met3 spacing from the risers of other
# nets, from their pin stacks and from the met3 of the blocks.
proc met3_clash {a b} {
    global pixel
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set space $pixel(m3_space)
    return [expr {$ax0 < $bx1 + $space && $bx0 < $ax1 + $space && $ay0 < $by1 + $space && $by0 < $ay1 + $space}]
}

# The met3 of a riser and of the via2 pads at its foot.
proc riser_rect {x y track} {
    global pixel rule
    set h [expr {$rule(via2_pad) / 2}]
    set end [expr {$pixel(via3) / 2 + $pixel(via3_end)}]
    return [list [expr {$x - $h}] [expr {min($y, $track) - $end}] [expr {$x + $h}] [expr {max($y, $track) + $end}]]
}

proc route_span {pins} {
    global pixel
    set xs [lsort -integer [lmap pin $pins {lindex $pin 1}]]
    set t [expr {$pixel(track) / 2}]
    set x0 [expr {[lindex $xs 0] - $t}]
    return [list $x0 [expr {max([lindex $xs end] + $t, $x0 + 4 * $pixel(track))}]]
}

proc assign_tracks {routes blocks low high} {
    global pixel
    set tracks {}
    for {set y $low} {$y <= $high} {incr y $pixel(track_pitch)} {
        lappend tracks $y
    }
    set stacks {}
    foreach item $routes {
        lassign $item net pins
        foreach pin $pins {
            lassign $pin layer x y
            lappend stacks [list $net [riser_rect $x $y $y]]
        }
    }
    foreach block $blocks {
        lappend stacks [list {} $block]
    }

    # longest spans first
    set order [lsort -command {apply {{a b} {
        lassign [route_span [lindex $a 1]] a0 a1
        lassign [route_span [lindex $b 1]] b0 b1
        expr {($b1 - $b0) - ($a1 - $a0)}
    }}} $routes]

    set placed {}
    set used [dict create]
    set result {}
    foreach item $order {
        lassign $item net pins
        lassign [route_span $pins] x0 x1
        set choices {}
        foreach y $tracks {
            set cost 0
            foreach pin $pins {
                incr cost [expr {abs([lindex $pin 2] - $y)}]
            }
            lappend choices [list $cost $y]
        }
        set found {}
        foreach choice [lsort -integer -index 0 [lsort -integer -decreasing -index 1 $choices]] {
            set y [lindex $choice 1]
            set free 1
            set near [list $y]
            if {$net in $pixel(quiet)} {
                for {set k 1} {$k <= $pixel(quiet_tracks)} {incr k} {
                    lappend near [expr {$y - $k * $pixel(track_pitch)}] [expr {$y + $k * $pixel(track_pitch)}]
                }
            }
            foreach track $near {
                if {![dict exists $used $track]} {
                    continue
                }
                foreach span [dict get $used $track] {
                    lassign $span s0 s1
                    if {$x0 < $s1 + $pixel(m4_space) && $s0 < $x1 + $pixel(m4_space)} {
                        set free 0
                    }
                }
            }
            set risers [lmap pin $pins {riser_rect [lindex $pin 1] [lindex $pin 2] $y}]
            foreach riser $risers {
                foreach other [concat $placed $stacks] {
                    lassign $other owner rect
                    if {$owner ne $net && [met3_clash $riser $rect]} {
                        set free 0
                    }
                }
            }
            if {$free} {
                set found $y
                break
            }
        }
        if {$found eq {}} {
            fail "pixel: no met4 track is free for $net"
        }
        foreach track $near {
            dict lappend used $track [list $x0 $x1]
        }
        foreach riser $risers {
            lappend placed [list $net $riser]
        }
        lappend result [list $net $found $pins]
    }
    return $result
}

# Met3 of the counter: the POUT jog at the right end of each graybit and
# the tie of PIN of B0 to VDD.
proc counter_metal3 {x0 y0} {
    global offsets extent rule frame ports
    set blocks {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set x [expr {$x0 + $offsets(counter,xb$bit) + $extent(graybit) - $rule(jog_inset)}]
        lappend blocks [list [expr {$x - 37}] [expr {$y0 + [row_y 1] - 37}] [expr {$x + 37}] [expr {$y0 + [row_y 5] + 37}]]
    }
    lassign $ports(graybit,PIN) layer px0 py0 px1 py1
    set x [expr {$x0 + $offsets(counter,xb0) + ($px0 + $px1) / 2}]
    lappend blocks [list [expr {$x - 37}] [expr {$y0 + $py0 - 37}] [expr {$x + 37}] [expr {$y0 + $frame(height)}]]
    return $blocks
}

# GUARD RINGS
# A ring of p tap around the box x0 y0 x1 y1, with cuts at an even pitch
# along its centre line and li1 and met1 over it.
proc guard_ring {x0 y0 x1 y1} {
    global pixel rule
    set w $pixel(ring)
    set ox0 [expr {$x0 - $w}]
    set oy0 [expr {$y0 - $w}]
    set ox1 [expr {$x1 + $w}]
    set oy1 [expr {$y1 + $w}]
    foreach layer {psubdiff locali metal1} {
        rect $layer $ox0 $oy0 $ox1 $y0
        rect $layer $ox0 $y1 $ox1 $oy1
        rect $layer $ox0 $y0 $x0 $y1
        rect $layer $x1 $y0 $ox1 $y1
    }
    set h [expr {$w / 2}]
    set cx0 [expr {$x0 - $h}]
    set cy0 [expr {$y0 - $h}]
    set cx1 [expr {$x1 + $h}]
    set cy1 [expr {$y1 + $h}]
    # The corner cuts move along the bottom and top sides, to keep 0.12 um
    # of tap beyond them, and the cuts of the sides keep clear of them.
    set c [expr {$rule(licon) / 2}]
    set cuts {}
    foreach x [spaced [expr {$cx0 + $c}] [expr {$cx1 - $c}] $pixel(ring_pitch)] {
        lappend cuts [list $x $cy0] [list $x $cy1]
    }
    foreach y [lrange [spaced $cy0 $cy1 $pixel(ring_pitch)] 1 end-1] {
        lappend cuts [list $cx0 $y] [list $cx1 $y]
    }
    foreach cut $cuts {
        lassign $cut x y
        rect psubdiffcont [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        via_at viali $x $y $rule(mcon)
    }
}

# The window ring and the circuit ring are separate loops. The circuit ring
# is strapped in met1 to the VSS rails of both rows, and a met2 bridge joins
# the window ring to it.
proc draw_guard_rings {} {
    global pixel pixel_rings rule
    foreach name {window circuit} {
        guard_ring {*}$pixel_rings($name)
    }

    # straps to the rails
    set gap $pixel(ring_gap)
    lassign $pixel_rings(circuit) x0 y0 x1 y1
    set s [expr {$pixel(strap) / 2}]
    foreach x [spaced [expr {$x0 + $gap + 200}] [expr {$x1 - $gap - 200}] $pixel(strap_pitch)] {
        rect metal1 [expr {$x - $s}] $y0 [expr {$x + $s}] [expr {$y0 + $gap}]
        rect metal1 [expr {$x - $s}] [expr {$y1 - $gap}] [expr {$x + $s}] $y1
    }

    # bridge between the rings
    set w $pixel(ring)
    set y [expr {$y0 + $gap + 200}]
    set a [expr {[lindex $pixel_rings(window) 2] + $w / 2}]
    set b [expr {$x0 - $w / 2}]
    set v [expr {$rule(via1) / 2}]
    set pad [expr {$rule(via_pad_x) / 2}]
    foreach x [list $a $b] {
        via_at via1 $x $y $rule(via1)
        rect metal1 [expr {$x - $v}] [expr {$y - $pad}] [expr {$x + $v}] [expr {$y + $pad}]
    }
    rect metal2 [expr {$a - $pad}] [expr {$y - $v}] [expr {$b + $pad}] [expr {$y + $v}]

    set m [expr {$w / 2}]
    foreach name {window circuit} {
        lassign $pixel_rings($name) rx0 ry0 rx1 ry1
        set x [expr {($rx0 + $rx1) / 2}]
        rect metal1 [expr {$x - $m}] [expr {$ry0 - $w}] [expr {$x + $m}] $ry0
        label VSS c metal1
    }
}

# TOP CELL
proc label_spot {name spot {port 0}} {
    rect {*}$spot
    label $name c [lindex $spot 0]
    if {$port > 0} {
        port make $port
    }
}

proc draw_pixel {} {
    global pixel pixel_rings extent frame window
    foreach child {counter frontend readport photodiode} {
        if {![info exists extent($child)]} {
            fail "pixel: $child is not built before it"
        }
    }
    set pixel_ports [read_pixel]
    cellname create pixel
    load pixel

    # FLOORPLAN
    # The window stands left of both rows, the counter is the lower row and
    # the front end and read port are the upper one, flipped onto the
    # counter's VDD rail.
    set gap $pixel(ring_gap)
    set w $pixel(ring)
    set side [photodiode_side]
    set row_width [expr {$extent(frontend) + $extent(readport)}]
    set width [expr {max($extent(counter), $row_width)}]
    set window_x [expr {$w + $gap}]
    set x0 [expr {$window_x + $extent(photodiode) + 2 * ($gap + $w) + $pixel(rings_apart)}]
    set y0 [expr {$w + $gap}]
    set middle [expr {$y0 + $frame(height) + $pixel(rail_split)}]
    set top [expr {$middle + $frame(height)}]

    place_block xcnt counter $x0 $y0 0
    place_block xfe frontend $x0 $middle 1
    place_block xrd readport [expr {$x0 + $extent(frontend)}] $middle 1

    # The window stands where the PD tab meets the PD row of the front end.
    set window_y [expr {[lindex [block_pin xfe PD] 2] - [lindex $window(stack) 1]}]
    if {$window_y - $gap - $w < 0 || $window_y + $side + $gap > $top + $gap} {
        fail "pixel: the window does not fit beside the rows where PD meets the front end"
    }
    place_block xpd photodiode $window_x $window_y 0
    set pixel_rings(window) [list [expr {$window_x - $gap}] [expr {$window_y - $gap}] \
        [expr {$window_x + $extent(photodiode) + $gap}] [expr {$window_y + $side + $gap}]]
    set pixel_rings(circuit) [list [expr {$x0 - $gap}] [expr {$y0 - $gap}] \
        [expr {$x0 + $width + $gap}] [expr {$top + $gap}]]

    # RAILS
    set split [expr {$y0 + $frame(height)}]
    foreach layer {metal1 locali nwell} {
        rect $layer $x0 $split [expr {$x0 + $row_width}] $middle
    }

    # The upper row's VSS rail runs on to the end of the counter, where a
    # met3 riser joins it to the counter's, clear of the POUT jog of B7.
    # The rings join them too, but the pixel must hold together without them.
    set rail_top [expr {$top - $frame(rail)}]
    if {$row_width < $width} {
        rect metal1 [expr {$x0 + $row_width}] $rail_top [expr {$x0 + $width}] $top
    }
    set rail [expr {$frame(rail) / 2}]
    set x [expr {$x0 + $extent(counter) - 250}]
    set low [expr {$y0 + $rail}]
    set high [expr {$top - $rail}]
    stack_to_metal3 metal1 $x $low
    stack_to_metal3 metal1 $x $high
    set riser [riser_rect $x $low $high]
    rect metal3 {*}$riser

    # ROUTES
    set blocks [counter_metal3 $x0 $y0]
    lappend blocks $riser
    set base [lindex [qa_tap 0 $x0 $y0] 2]
    set first [expr {$base - (($base - $low) / $pixel(track_pitch)) * $pixel(track_pitch)}]
    foreach item [assign_tracks [pixel_routes $x0 $y0] $blocks $first $high] {
        route {*}$item
    }
    foreach item [pixel_rows] {
        row_route {*}$item
    }

    # GUARD RINGS
    draw_guard_rings

    # LABELS
    set index 1
    foreach port $pixel_ports {
        label_spot $port [pixel_label $port] $index
        incr index
    }
    foreach net {CLK_INT Q_DUM Q_B0 Q_B1 Q_B2 Q_B3 Q_B4 Q_B5 Q_B6 Q_B7 A_B0 QA_B0 QA_B1 QA_B2 QA_B3 QA_B4 QA_B5 QA_B6 QA_B7} {
        label_spot $net [pixel_label $net]
    }
    set extent(pixel) [expr {$x0 + $width + $gap + $w}]
}

# NETS
# Where each net of the pixel is labelled: on the first port drawn in metal
# that it reaches. VSS of the photodiode is a substrate label.
proc pixel_label {net} {
    global pixel_nets ports
    foreach inst {xpd xcnt xfe xrd} {
        lassign $pixel_nets($inst) child nets
        set port [lindex $ports($child) [lsearch -exact $nets $net]]
        if {$net in $nets && [info exists ports($child,$port)]} {
            return [block_port $inst $port]
        }
    }
    fail "pixel: net $net reaches no instance"
}

proc read_pixel {} {
    global pixel_nets
    array unset pixel_nets
    lassign [read_netlist pixel] ports devices instances
    foreach item $instances {
        lassign $item inst child nets
        set pixel_nets([string tolower $inst]) [list $child $nets]
    }
    return $ports
}

# The buffered copy QA of a graybit, which the read port takes, is reached on
# the li1 column of its membit, over the contact of the QA junction in the p
# row.
proc qa_tap {bit x0 y0} {
    global plans offsets frame rule
    array set membit $plans(membit)
    set column {}
    foreach pin $membit(columns) {
        if {[lindex $pin 3] eq "QA"} {
            set column [lindex $pin 2]
        }
    }
    if {$column eq {}} {
        fail "pixel: membit has no QA column"
    }
    set x [expr {$x0 + $offsets(counter,xb$bit) + $offsets(graybit,xbit) + $column}]
    set y [expr {$y0 + $frame(p_bottom) + $rule(diff_licon_end) + $rule(licon) / 2}]
    return [list locali $x $y]
}

proc block_pin {inst port} {
    return [rect_centre [block_port $inst $port]]
}

# Each route is {net pins}. PD, RS and CS run in met2 along their rows,
# and the others over met4 tracks.
proc pixel_routes {x0 y0} {
    set routes {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend routes [list QA_B$bit [list [qa_tap $bit $x0 $y0] [block_pin xrd Q_B$bit]]]
    }
    lappend routes [list CLK_INT [list [block_pin xcnt CLK] [block_pin xfe CLK_INT]]]
    return $routes
}

proc pixel_rows {} {
    global window pixel_blocks
    lassign $pixel_blocks(xpd) child x y
    lassign $window(stack) dx dy
    set routes [list [list PD [list [list metal2 [expr {$x + $dx}] [expr {$y + $dy}]] [block_pin xfe PD]]]]
    foreach net {RS CS} {
        lappend routes [list $net [list [block_pin xfe $net] [block_pin xrd $net]]]
    }
    return $routes
}
