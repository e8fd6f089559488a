# ROUTING HINTS
# A shared line runs in met2 on a fixed row through every cell.
proc shared_line {net index} {
    global shared_lines
    dict set shared_lines $net $index
}

# A net on a fixed row that reaches the named edges of the group, so that it
# meets the same row of the cell that abuts there. The row is a number, * for
# any row the search finds, or =CELL:NET for the row of NET in a cell planned
# before. A met2 net that reaches the right edge runs on over the instances
# of its cell.
proc edge {name net index layer args} {
    global edges
    if {$layer ni {metal1 metal2}} {
        fail "$name: edge net $net on $layer"
    }
    lappend edges($name) [list $net $index $layer $args]
}

# Row on which a met2 edge net leaves the right edge of its cell, after
# running over the cell's instances on its own row.
proc leave {name net index} {
    global exits
    dict set exits($name) $net $index
}

# Ports that the level above reaches with a via stack from met3 or met4.
# Their met1 on the channel row is at least rule(landing) long.
proc landing {name args} {
    global landings
    lappend landings($name) {*}$args
}

# Rows of net kept two apart from those of the others where they run side by
# side, to keep the coupling off a storage node.
proc apart {name net args} {
    global aparts
    foreach other $args {
        lappend aparts($name) [list $net $other]
    }
}

# CHANNEL PINS
# Each contacted junction off the rails and each gate has a pin in the
# channel: li1 or poly running from its band to the row of its net.
proc channel_pins {} {
    global cell
    set pins {}
    foreach side {n p} {
        foreach item $cell(items,$side) {
            set x [lindex $item end]
            if {[lindex $item 0] eq "junction"} {
                set net [lindex $item 1]
                if {$net eq "VSS" || $net eq "VDD"} {
                    if {($net eq "VSS") != ($side eq "n")} {
                        fail "$cell(name): $net junction in the $side row"
                    }
                    continue
                }
                if {![junction_contacted $net]} {
                    continue
                }
                lappend pins [list stub $side $x $net 0]
            } else {
                set device [lindex $item 1]
                set net [lindex [dict get $cell(devices) $device] 3]
                if {$net in {VDD VSS}} {
                    fail "$cell(name): gate of $device on $net"
                }
                lappend pins [list gate $side $x $net [item_length $item]]
            }
        }
    }

    # An n pin and a p pin of one kind and net at one x are one column. The
    # length of a merged gate is that of its n part and of its p part.
    set merged {}
    foreach pin $pins {
        lassign $pin kind side x net length
        if {$side eq "p"} {
            continue
        }
        set partner {}
        foreach other $pins {
            if {[lrange $other 0 3] eq [list $kind p $x $net]} {
                set partner $other
            }
        }
        if {$partner ne {}} {
            lappend merged [list $kind np $x $net [list $length [lindex $partner 4]]]
        } else {
            lappend merged $pin
        }
    }
    foreach pin $pins {
        lassign $pin kind side x net length
        if {$side eq "p" && [lsearch -index 2 -all -inline [lsearch -index 1 -all -inline $merged np] $x] eq {}} {
            lappend merged $pin
        }
    }
    return $merged
}

# Rectangles of a pin whose net lies on the row at y, as {layer x0 y0 x1 y1},
# with its pad at x = pad. A gate's pad may stand beside the gate, over a
# neighbouring junction, to clear a stub that runs past the gate.
proc pin_rects {pin y via pad} {
    global frame rule
    lassign $pin kind side x net length
    set low [expr {$side eq "p" ? $y : $frame(n_top)}]
    set high [expr {$side eq "n" ? $y : $frame(p_bottom)}]
    set rects {}
    set li [expr {$rule(li) / 2}]
    if {$kind eq "stub"} {
        if {$side eq "p"} {
            set low [expr {$y - $li}]
        }
        if {$side eq "n"} {
            set high [expr {$y + $li}]
        }
        lappend rects [list locali [expr {$x - $li}] $low [expr {$x + $li}] $high]
    } else {
        set half [expr {$rule(poly_pad_y) / 2}]
        if {$side eq "p"} {
            set low [expr {$y - $half}]
        }
        if {$side eq "n"} {
            set high [expr {$y + $half}]
        }
        set lengths $length
        if {$side eq "np"} {
            lassign $length n_length p_length
            lappend rects {*}[gate_poly n $x $n_length $low $y]
            lappend rects {*}[gate_poly p $x $p_length $y $high]
        } else {
            lappend rects {*}[gate_poly $side $x $length $low $high]
        }
        set pad_x0 [expr {$pad - $rule(poly_pad_x) / 2}]
        set pad_x1 [expr {$pad_x0 + $rule(poly_pad_x)}]
        if {$pad == $x} {
            foreach each $lengths {
                set each [expr {min($each, $rule(poly_pad_x))}]
                set pad_x0 [expr {min($pad_x0, $x - $each / 2)}]
                set pad_x1 [expr {max($pad_x1, $x - $each / 2 + $each)}]
            }
        }
        lappend rects [list poly $pad_x0 [expr {$y - $half}] $pad_x1 [expr {$y + $half}]]
        if {abs($pad - $x) > $rule(pad_shift)} {
            set bridge [expr {$rule(poly_bridge) / 2}]
            lappend rects [list poly [expr {min($x, $pad)}] [expr {$y - $bridge}] [expr {max($x, $pad)}] [expr {$y + $bridge}]]
        }
        set half [expr {$rule(li_pad_y) / 2}]
        lappend rects [list locali [expr {$pad - $li}] [expr {$y - $half}] [expr {$pad + $li}] [expr {$y + $half}]]
    }
    set px [expr {($via ? $rule(via_pad_x) : $rule(pad_x)) / 2}]
    set py [expr {($via ? $rule(via1) : $rule(pad_y)) / 2}]
    lappend rects [list metal1 [expr {$pad - $px}] [expr {$y - $py}] [expr {$pad + $px}] [expr {$y + $py}]]
    if {$via} {
        set v [expr {$rule(via1) / 2}]
        lappend rects [list metal2 [expr {$pad - $v}] [expr {$y - $v}] [expr {$pad + $v}] [expr {$y + $v}]]
    }
    return $rects
}

# Poly of a gate in the channel. A gate longer than a pad narrows to a pad's
# width once past its end cap.
proc gate_poly {side x length low high} {
    global rule
    set x0 [expr {$x - $length / 2}]
    set x1 [expr {$x0 + $length}]
    if {$length <= $rule(poly_pad_x)} {
        return [list [list poly $x0 $low $x1 $high]]
    }
    set neck0 [expr {$x - $rule(poly_pad_x) / 2}]
    set neck1 [expr {$neck0 + $rule(poly_pad_x)}]
    if {$side eq "n"} {
        set cap [expr {$low + $rule(endcap)}]
        return [list [list poly $x0 $low $x1 $cap] [list poly $neck0 $cap $neck1 $high]]
    }
    set cap [expr {$high - $rule(endcap)}]
    return [list [list poly $neck0 $low $neck1 $cap] [list poly $x0 $cap $x1 $high]]
}

# NETS OF THE CHANNEL
proc net_layer {net} {
    global cell shared_lines
    if {[info exists shared_lines] && [dict exists $shared_lines $net]} {
        return metal2
    }
    foreach hint [cell_edges] {
        if {[lindex $hint 0] eq $net} {
            return [lindex $hint 2]
        }
    }
    return metal1
}

proc cell_edges {} {
    global cell edges
    if {[info exists edges($cell(name))]} {
        return $edges($cell(name))
    }
    return {}
}

proc net_reach {net} {
    foreach hint [cell_edges] {
        if {[lindex $hint 0] eq $net} {
            return [lindex $hint 3]
        }
    }
    return {}
}

# Horizontal wires of a net on the row at y: met1 joining its pins, and met2
# for a shared line or a met2 edge net.
proc wire_rects {net y pads} {
    global cell rule shared_lines landings
    set xs [lsort -integer $pads]
    set width $cell(group_width)
    set px [expr {$rule(pad_x) / 2}]
    set x0 [expr {[lindex $xs 0] - $px}]
    set x1 [expr {[lindex $xs end] + $px}]
    set reach [net_reach $net]
    set rects {}
    set half [expr {$rule(pad_y) / 2}]
    if {[net_layer $net] eq "metal1"} {
        if {"left" in $reach} {
            set x0 0
        }
        if {"right" in $reach} {
            set x1 $width
        }
    }
    set least $rule(m1_area)
    if {[info exists landings($cell(name))] && $net in $landings($cell(name))} {
        set least [expr {max($least, $rule(landing))}]
    }
    if {$x1 - $x0 < $least} {
        set middle [expr {($x0 + $x1) / 2}]
        set x0 [expr {$middle - $least / 2}]
        set x1 [expr {$x0 + $least}]
    }
    lappend rects [list metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
    set half [expr {$rule(m2) / 2}]
    if {[info exists shared_lines] && [dict exists $shared_lines $net]} {
        lappend rects [list metal2 0 [expr {$y - $half}] $width [expr {$y + $half}]]
    } elseif {[net_layer $net] eq "metal2"} {
        set v [expr {$rule(via_pad_x) / 2}]
        if {"left" in $reach} {
            set m0 0
            set m1 [expr {[lindex $xs 0] + $v}]
        } else {
            set m0 [expr {[lindex $xs end] - $v}]
            set m1 $width
        }
        lappend rects [list metal2 $m0 [expr {$y - $half}] $m1 [expr {$y + $half}]]
    }
    return $rects
}

# Shapes of a net on a row, with a pad place for each gate that clears the
# nets already placed: {rects pads}, or empty where there is none.
proc place_pins {net index} {
    global cell rule
    set y [row_y $index]
    set placed {}
    set pads {}
    foreach pin [dict get $cell(pins) $net] {
        lassign $pin kind side x
        set via [pin_via $net $x]
        set offsets [expr {$kind eq "stub" ? {0} : [pad_offsets $x $side]}]
        # A pin may share the pad of an earlier pin of its net: a gate
        # through its poly, a stub where its li1 overlaps the other's.
        set reach [expr {$kind eq "stub" ? $rule(li) - 1 : $rule(pad_reach)}]
        foreach other $pads {
            set offset [expr {$other - $x}]
            if {abs($offset) <= $reach && $offset ni $offsets} {
                lappend offsets $offset
            }
        }
        set found 0
        foreach offset $offsets {
            if {![cuts_apart [expr {$x + $offset}] $pads]} {
                continue
            }
            set rects [pin_rects $pin $y $via [expr {$x + $offset}]]
            if {[rects_clash $rects $placed 1] || [clashes_placed $rects]} {
                continue
            }
            set found 1
            break
        }
        if {!$found} {
            return {}
        }
        lappend placed {*}$rects
        lappend pads [expr {$x + $offset}]
    }
    set rects [fill_gaps [concat [wire_rects $net $y $pads] $placed]]
    if {[self_clash $rects] || [clashes_placed $rects]} {
        return {}
    }
    return [list $rects $pads]
}

# Two pads of one net on a row share their contacts or keep the contact
# spacing, since the fillers join their metal but not their cuts.
proc cuts_apart {pad pads} {
    global rule
    foreach other $pads {
        if {$other != $pad && abs($other - $pad) < $rule(cut_pitch)} {
            return 0
        }
    }
    return 1
}

# Pad places for a gate, best first: on the gate, or just clear of a stub on
# either side. A column through the channel is cleared first, since no row
# passes it, then the stubs of the gate's own row. A pad further off than
# rule(pad_shift) needs a poly bridge, so it comes after those that do not,
# and a stub of the other row may still end below the pad.
proc pad_offsets {x gate_side} {
    global cell rule
    set reach [expr {$rule(li) + $rule(li_space)}]
    set stubs {}
    dict for {net list} [dict merge $cell(pins) [dict create "" $cell(columns)]] {
        foreach pin $list {
            lassign $pin kind side other
            if {$kind ne "stub"} {
                continue
            }
            if {abs($other - $x) < $reach + $rule(pad_reach)} {
                set own [expr {$side eq "np" || $gate_side eq "np" || $side eq $gate_side}]
                lappend stubs [list $other [expr {$side eq "np"}] $own]
            }
        }
    }
    set candidates {0}
    foreach stub $stubs {
        set other [lindex $stub 0]
        lappend candidates [expr {$other + $reach - $x}] [expr {$other - $reach - $x}]
    }
    set scored {}
    foreach offset [lsort -integer -unique $candidates] {
        if {abs($offset) > $rule(pad_reach)} {
            continue
        }
        set walls 0
        set own_row 0
        set other_row 0
        foreach stub $stubs {
            lassign $stub other wall own
            if {abs($other - $x - $offset) < $reach} {
                if {$wall} {
                    incr walls
                } elseif {$own} {
                    incr own_row
                } else {
                    incr other_row
                }
            }
        }
        set bridged [expr {abs($offset) > $rule(pad_shift)}]
        lappend scored [list $offset [list $walls $own_row $bridged $other_row [expr {abs($offset)}]]]
    }
    set result {}
    foreach item [lsort -command compare_scores $scored] {
        lappend result [lindex $item 0]
    }
    return $result
}

proc compare_scores {a b} {
    if {[score_less [lindex $a 1] [lindex $b 1]]} {
        return -1
    }
    if {[score_less [lindex $b 1] [lindex $a 1]]} {
        return 1
    }
    return 0
}

proc score_less {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return 1
        }
        if {$x > $y} {
            return 0
        }
    }
    return 0
}

proc clashes_placed {rects} {
    global cell
    dict for {other other_rects} $cell(rects) {
        if {[rects_clash $rects $other_rects 0]} {
            return 1
        }
    }
    return 0
}

# Shapes of one net that face each other closer than their spacing are
# joined by a filler across the gap.
proc fill_gaps {rects} {
    global rule
    set space(locali) $rule(li_space)
    set space(poly) $rule(poly_space)
    set space(metal1) $rule(m1_space)
    set space(metal2) $rule(m2_space)
    for {set pass 0} {$pass < 4} {incr pass} {
        set added {}
        foreach a $rects {
            lassign $a layer ax0 ay0 ax1 ay1
            foreach b $rects {
                lassign $b other bx0 by0 bx1 by1
                if {$other ne $layer || $a eq $b} {
                    continue
                }
                set dx [expr {max($ax0 - $bx1, $bx0 - $ax1)}]
                set dy [expr {max($ay0 - $by1, $by0 - $ay1)}]
                if {($dx > 0 && $dx < $space($layer) && $dy < 0) || ($dy > 0 && $dy < $space($layer) && $dx < 0)} {
                    if {$dx > 0} {
                        set filler [list $layer [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] \
                                        [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}]]
                    } else {
                        set filler [list $layer [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}] \
                                        [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}]]
                    }
                    if {$filler ni $rects && $filler ni $added} {
                        lappend added $filler
                    }
                }
            }
        }
        if {$added eq {}} {
            break
        }
        lappend rects {*}$added
    }
    return $rects
}

# A shared line has a via1 at every pin, and a met2 edge net at the pin
# nearest its edge only.
proc pin_via {net x} {
    global cell shared_lines
    if {[info exists shared_lines] && [dict exists $shared_lines $net]} {
        return 1
    }
    if {[net_layer $net] ne "metal2"} {
        return 0
    }
    set xs [dict get $cell(pin_xs) $net]
    if {"left" in [net_reach $net]} {
        return [expr {$x == [lindex $xs 0]}]
    }
    return [expr {$x == [lindex $xs end]}]
}

# Two sets of rectangles clash where shapes on one layer come closer than
# its spacing. Shapes of one net may overlap, touch or face each other,
# since fill_gaps joins those.
proc rects_clash {first second same} {
    global rule
    set space(locali) $rule(li_space)
    set space(poly) $rule(poly_space)
    set space(metal1) $rule(m1_space)
    set space(metal2) $rule(m2_space)
    foreach a $first {
        lassign $a layer ax0 ay0 ax1 ay1
        foreach b $second {
            if {[lindex $b 0] ne $layer} {
                continue
            }
            lassign $b - bx0 by0 bx1 by1
            set dx [expr {max($ax0 - $bx1, $bx0 - $ax1)}]
            set dy [expr {max($ay0 - $by1, $by0 - $ay1)}]
            if {$dx >= $space($layer) || $dy >= $space($layer)} {
                continue
            }
            if {$same && ($dx <= 0 || $dy <= 0)} {
                continue
            }
            return 1
        }
    }
    return 0
}

proc self_clash {rects} {
    for {set i 0} {$i < [llength $rects]} {incr i} {
        if {[rects_clash [list [lindex $rects $i]] [lrange $rects [expr {$i + 1}] end] 1]} {
            return 1
        }
    }
    return 0
}

proc net_span {net} {
    global cell shared_lines
    if {[info exists shared_lines] && [dict exists $shared_lines $net]} {
        return [list 0 $cell(group_width)]
    }
    set xs [dict get $cell(pin_xs) $net]
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    set reach [net_reach $net]
    if {"left" in $reach} {
        set x0 0
    }
    if {"right" in $reach} {
        set x1 $cell(group_width)
    }
    return [list $x0 $x1]
}

# ROW ASSIGNMENT
# Every net of the channel gets one row. Shared lines and edge nets have
# theirs fixed, and the rest are found by a search that checks each new net
# against the shapes of the nets already placed.
proc assign_rows {} {
    global cell frame rule shared_lines aparts plans
    set name $cell(name)
    set pins [channel_pins]
    set cell(pins) [dict create]
    set cell(columns) {}
    foreach pin $pins {
        dict lappend cell(pins) [lindex $pin 3] $pin
    }

    # A net whose only pin is a column through the channel, such as the
    # output of an inverter that feeds a switch on the same junction, needs
    # no row. A port of that kind (QA of membit) is labelled on its column.
    dict for {net list} $cell(pins) {
        if {[llength $list] == 1 && [lrange [lindex $list 0] 0 1] eq {stub np} \
                && [lsearch -index 0 [cell_edges] $net] < 0} {
            lappend cell(columns) [lindex $list 0]
            dict unset cell(pins) $net
        }
    }
    set cell(pin_xs) [dict create]
    dict for {net list} $cell(pins) {
        set xs {}
        foreach pin $list {
            lappend xs [lindex $pin 2]
        }
        dict set cell(pin_xs) $net [lsort -integer -unique $xs]
    }

    set fixed [dict create]
    dict for {net list} $cell(pins) {
        if {[info exists shared_lines] && [dict exists $shared_lines $net]} {
            dict set fixed $net [dict get $shared_lines $net]
        }
    }
    foreach hint [cell_edges] {
        lassign $hint net index layer reach
        if {![dict exists $cell(pins) $net]} {
            fail "$name: edge net $net has no pin in the group"
        }
        if {[regexp {^=(\w+):(\w+)$} $index -> other other_net]} {
            if {![info exists plans($other)] || ![dict exists [dict get $plans($other) rows] $other_net]} {
                fail "$name: edge net $net follows $other_net of $other, which has no row"
            }
            set index [dict get [dict get $plans($other) rows] $other_net]
        }
        if {$index ne "*"} {
            dict set fixed $net $index
        }
    }

    # Shared lines first, then the nets with most pins.
    set order [dict keys $fixed]
    set rest {}
    dict for {net list} $cell(pins) {
        if {![dict exists $fixed $net]} {
            lappend rest [list $net [llength $list]]
        }
    }
    foreach item [lsort -integer -decreasing -index 1 $rest] {
        lappend order [lindex $item 0]
    }

    set cell(apart) {}
    if {[info exists aparts($name)]} {
        foreach pair $aparts($name) {
            if {[dict exists $cell(pins) [lindex $pair 0]] && [dict exists $cell(pins) [lindex $pair 1]]} {
                lappend cell(apart) $pair
            }
        }
    }

    set cell(search_steps) 0
    set cell(rows) [dict create]
    set cell(rects) [dict create]
    set cell(pads) [dict create]

    foreach pin $cell(columns) {
        lassign $pin kind side x net
        set li [expr {$rule(li) / 2}]
        dict set cell(rects) $net [list [list locali [expr {$x - $li}] $frame(n_top) [expr {$x + $li}] $frame(p_bottom)]]
    }

    # A shared line of the cell with no pin in the group is a bare line, and
    # the row of one that the cell lacks is kept free of met2.
    set nets $cell(ports)
    foreach item $cell(instances) {
        lappend nets {*}[lindex $item 2]
    }
    if {[info exists shared_lines]} {
        dict for {net index} $shared_lines {
            if {[dict exists $cell(pins) $net]} {
                continue
            }
            set y [row_y $index]
            set half [expr {$rule(m2) / 2}]
            set line [list metal2 0 [expr {$y - $half}] $cell(group_width) [expr {$y + $half}]]
            if {$net in $nets} {
                dict set cell(rects) $net [list $line]
                dict set cell(rows) $net $index
            } else {
                dict set cell(rects) "reserved $net" [list $line]
            }
        }
    }
    set cell(deepest) {-1}
    if {![place_net $order 0 $fixed]} {
        lassign $cell(deepest) position net reasons
        fail "$name: no row assignment for the channel in $frame(rows) rows after $cell(search_steps) steps; $net clashes with [join $reasons {, }]"
    }
}

proc apart_ok {net index} {
    global cell
    foreach pair $cell(apart) {
        lassign $pair a b
        if {$net eq $a} {
            set other $b
        } elseif {$net eq $b} {
            set other $a
        } else {
            continue
        }
        if {![dict exists $cell(rows) $other]} {
            continue
        }
        lassign [net_span $net] a0 a1
        lassign [net_span $other] b0 b1
        if {$a1 < $b0 || $b1 < $a0} {
            continue
        }
        if {abs([dict get $cell(rows) $other] - $index) < 2} {
            return 0
        }
    }
    return 1
}

# Rows to try for a net, lowest first for a net mostly in the n row.
proc row_order {net} {
    global cell frame
    set weight 0
    foreach pin [dict get $cell(pins) $net] {
        switch [lindex $pin 1] {
            n {incr weight}
            p {incr weight -1}
        }
    }
    set rows {}
    for {set index 0} {$index < $frame(rows)} {incr index} {
        lappend rows $index
    }
    if {$weight < 0} {
        return [lreverse $rows]
    }
    return $rows
}

proc place_net {order position fixed} {
    global cell
    if {$position >= [llength $order]} {
        return 1
    }
    if {[incr cell(search_steps)] > 200000} {
        return 0
    }
    set net [lindex $order $position]
    if {[dict exists $fixed $net]} {
        set candidates [list [dict get $fixed $net]]
    } else {
        set candidates [row_order $net]
    }
    set reasons {}
    foreach index $candidates {
        if {![apart_ok $net $index]} {
            lappend reasons "a net kept apart on row $index"
            continue
        }
        set result [place_pins $net $index]
        if {$result eq {}} {
            lappend reasons "row $index"
            continue
        }
        lassign $result rects pads
        dict set cell(rows) $net $index
        dict set cell(rects) $net $rects
        dict set cell(pads) $net $pads
        if {[place_net $order [expr {$position + 1}] $fixed]} {
            return 1
        }
        dict unset cell(rows) $net
        dict unset cell(rects) $net
        dict unset cell(pads) $net
    }
    if {$position >= [lindex $cell(deepest) 0]} {
        set cell(deepest) [list $position $net $reasons]
    }
    return 0
}

# DRAWING THE CHANNEL
proc draw_channel {} {
    global cell rule
    set h [expr {$rule(mcon) / 2}]
    dict for {net rects} $cell(rects) {
        if {[string match "reserved *" $net]} {
            continue
        }
        foreach item $rects {
            rect {*}$item
        }
        if {![dict exists $cell(pins) $net]} {
            continue
        }
        set y [row_y [dict get $cell(rows) $net]]
        foreach pin [dict get $cell(pins) $net] pad [dict get $cell(pads) $net] {
            lassign $pin kind side x
            if {$kind eq "gate"} {
                rect polycont [expr {$pad - $h}] [expr {$y - $h}] [expr {$pad + $h}] [expr {$y + $h}]
            }
            rect viali [expr {$pad - $h}] [expr {$y - $h}] [expr {$pad + $h}] [expr {$y + $h}]
            if {[pin_via $net $x]} {
                set v [expr {$rule(via1) / 2}]
                rect via1 [expr {$pad - $v}] [expr {$y - $v}] [expr {$pad + $v}] [expr {$y + $v}]
            }
        }
    }
}
