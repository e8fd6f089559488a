# INSTANCES
# Magic reports a failed placement without a Tcl error, so it is checked here.
proc place_instance {child name x y} {
    getcell $child child 0 0 parent $x $y
    identify $name
    if {[instance list exists $name] eq ""} {
        fail "could not place $child as $name"
    }
}

proc via_at {layer x y size} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via2 with the met2 and met3 around it, each wide along the row.
proc via2_stack {x y} {
    global rule
    set wide [expr {$rule(via2_pad) / 2}]
    set h [expr {$rule(via2) / 2}]
    set m3 [expr {$rule(m3) / 2}]
    rect metal2 [expr {$x - $wide}] [expr {$y - $h}] [expr {$x + $wide}] [expr {$y + $h}]
    rect metal3 [expr {$x - $wide}] [expr {$y - $m3}] [expr {$x + $wide}] [expr {$y + $m3}]
    via_at via2 $x $y $rule(via2)
}

# EDGES
# Tracks at an edge of a cell, as {slot port}, where a slot is a layer and a
# row and port is empty for a net of the cell's own. The left edge is that of
# the group, or of the first instance where the cell draws no devices. The
# right edge is that of the last instance where there is one, with the met2
# nets of the group that run over it.
proc edge_ports {child edge} {
    global plans ports edges shared_lines exits
    set instances [dict get $plans($child) instances]
    set group [expr {[dict get $plans($child) group_width] > 0}]
    set own [expr {$instances eq {} || ($edge eq "left" && $group)}]
    set result [dict create]
    set nets [dict get $plans($child) nets]
    if {$group || $instances eq {}} {
        if {[info exists shared_lines]} {
            dict for {net index} $shared_lines {
                if {$net in $nets} {
                    dict set result metal2:$index [expr {$net in $ports($child) ? $net : ""}]
                }
            }
        }
    }
    if {[info exists edges($child)]} {
        foreach hint $edges($child) {
            lassign $hint net index layer reach
            if {$edge in $reach && ($own || $layer eq "metal2")} {
                set index [dict get [dict get $plans($child) rows] $net]
                if {!$own && [info exists exits($child)] && [dict exists $exits($child) $net]} {
                    set index [dict get $exits($child) $net]
                }
                dict set result $layer:$index [expr {$net in $ports($child) ? $net : ""}]
            }
        }
    }
    if {$own} {
        return $result
    }
    set item [lindex $instances [expr {$edge eq "left" ? 0 : "end"}]]
    lassign $item inst grandchild child_nets
    dict for {slot port} [edge_ports $grandchild $edge] {
        set net ""
        if {$port ne ""} {
            set net [lindex $child_nets [lsearch -exact $ports($grandchild) $port]]
        }
        if {![dict exists $result $slot]} {
            dict set result $slot [expr {$net in $ports($child) ? $net : ""}]
        }
    }
    return $result
}

# Row on which a met2 edge net of the cell being drawn leaves its right edge.
proc exit_row {net} {
    global cell exits
    if {[info exists exits($cell(name))] && [dict exists $exits($cell(name)) $net]} {
        return [dict get $exits($cell(name)) $net]
    }
    return [dict get $cell(rows) $net]
}

# Nets of the parent on the slots at an edge of an instance. A net inside
# the instance gets a name of its own.
proc edge_nets {inst child nets edge} {
    global ports
    set result [dict create]
    dict for {slot port} [edge_ports $child $edge] {
        if {$port eq ""} {
            dict set result $slot "$inst/$slot"
        } else {
            dict set result $slot [lindex $nets [lsearch -exact $ports($child) $port]]
        }
    }
    return $result
}

# JOINTS
# Two instances abut where every slot that both bring to the edge carries
# one net. Otherwise a joint is drawn between them, in which such slots pass
# straight, two met1 rows that swap nets cross, and the rest end.
proc joint_plan {left right} {
    set straight {}
    set clash {}
    set ties {}
    dict for {slot net} $right {
        if {$net in {VDD VSS} && [string match metal1:* $slot]} {
            lappend ties [list [lindex [split $slot :] 1] $net]
        }
    }
    dict for {slot net} $left {
        if {![dict exists $right $slot]} {
            continue
        }
        if {[dict get $right $slot] eq $net} {
            lappend straight $slot
        } else {
            lappend clash $slot
        }
    }
    if {$clash eq {} && $ties eq {}} {
        return {}
    }
    if {$left eq {}} {
        dict for {slot net} $right {
            if {[string match metal2:* $slot]} {
                lappend straight $slot
            }
        }
    }
    set cross {}
    foreach slot $clash {
        foreach other $clash {
            if {$other eq $slot || ![string match metal1:* $slot] || ![string match metal1:* $other]} {
                continue
            }
            if {[dict get $left $slot] eq [dict get $right $other] \
                    && [dict get $left $other] eq [dict get $right $slot]} {
                set low [lindex [split $slot :] 1]
                set high [lindex [split $other :] 1]
                if {$low < $high} {
                    lappend cross [list $low $high]
                }
            }
        }
    }
    return [list $straight $cross $ties]
}

# The lower row climbs in met1, and the upper one drops under it in li1.
proc draw_joint {x straight cross ties} {
    global frame rule cell
    if {[llength $cross] > 1} {
        fail "$cell(name): only one pair of rows can cross in a joint"
    }
    if {$cross ne {} && $ties ne {}} {
        fail "$cell(name): a joint cannot both cross rows and tie them"
    }
    set width [expr {$cross eq {} ? $rule(joint_cut) : $rule(joint_cross)}]
    if {$ties ne {}} {
        set width [expr {max($width, $rule(joint_tie))}]
    }
    set m1 [expr {$rule(pad_y) / 2}]
    set m2 [expr {$rule(m2) / 2}]
    foreach slot $straight {
        lassign [split $slot :] layer index
        set y [row_y $index]
        set half [expr {$layer eq "metal1" ? $m1 : $m2}]
        rect $layer $x [expr {$y - $half}] [expr {$x + $width}] [expr {$y + $half}]
    }
    foreach pair $cross {
        lassign $pair low high
        foreach slot $straight {
            lassign [split $slot :] layer index
            if {$index > $low && $index < $high && $layer eq "metal1"} {
                fail "$cell(name): rows $low and $high cannot cross over $slot"
            }
        }
        set yl [row_y $low]
        set yh [row_y $high]
        set px [expr {$rule(pad_x) / 2}]
        set li [expr {$rule(li) / 2}]
        set drop [expr {$x + $px}]
        set climb [expr {$drop + $px + $rule(m1_space) + $m1}]
        set landing [expr {$climb + $m1 + $rule(m1_space) + $px}]

        # upper row on the left to lower row on the right, in li1
        rect metal1 $x [expr {$yh - $m1}] [expr {$drop + $px}] [expr {$yh + $m1}]
        via_at viali $drop $yh $rule(mcon)
        rect locali [expr {$drop - $li}] [expr {$yl - $li}] [expr {$drop + $li}] [expr {$yh + $li}]
        rect locali [expr {$drop - $li}] [expr {$yl - $li}] [expr {$landing + $li}] [expr {$yl + $li}]
        via_at viali $landing $yl $rule(mcon)
        rect metal1 [expr {$landing - $px}] [expr {$yl - $m1}] [expr {$x + $width}] [expr {$yl + $m1}]

        # lower row on the left to upper row on the right, in met1
        rect metal1 $x [expr {$yl - $m1}] [expr {$climb + $m1}] [expr {$yl + $m1}]
        rect metal1 [expr {$climb - $m1}] [expr {$yl - $m1}] [expr {$climb + $m1}] [expr {$yh + $m1}]
        rect metal1 [expr {$climb - $m1}] [expr {$yh - $m1}] [expr {$x + $width}] [expr {$yh + $m1}]
    }

    # rows tied to a rail, by met1 down or up the joint
    set spans {}
    foreach tie $ties {
        lassign $tie index net
        set y [row_y $index]
        set x0 [expr {$x + $rule(m1_space)}]
        set x1 [expr {$x0 + $rule(pad_y)}]
        rect metal1 $x0 [expr {$y - $m1}] [expr {$x + $width}] [expr {$y + $m1}]
        if {$net eq "VDD"} {
            set span [list [expr {$y - $m1}] $frame(height)]
        } else {
            set span [list 0 [expr {$y + $m1}]]
        }
        foreach other $spans {
            if {[lindex $span 0] < [lindex $other 1] + $rule(m1_space) && [lindex $other 0] < [lindex $span 1] + $rule(m1_space)} {
                fail "$cell(name): two ties of one joint meet"
            }
        }
        lappend spans $span
        rect metal1 $x0 [lindex $span 0] $x1 [lindex $span 1]
    }

    draw_rails_between $x [expr {$x + $width}]
    return $width
}

proc draw_rails_between {x0 x1} {
    global frame
    set top $frame(height)
    rect metal1 $x0 0 $x1 $frame(rail)
    rect locali $x0 0 $x1 $frame(rail_li)
    rect metal1 $x0 [expr {$top - $frame(rail)}] $x1 $top
    rect locali $x0 [expr {$top - $frame(rail_li)}] $x1 $top
    rect nwell $x0 $frame(well_bottom) $x1 $top
}

# BRIDGES
# A net that leaves an instance on a slot and meets a later instance on the
# same slot, with the instances between them bringing nothing to that slot,
# is carried over them by a straight wire on the slot.
proc draw_bridges {} {
    global cell rule offsets extent
    set items $cell(instances)
    set count [llength $items]
    for {set index 0} {$index < $count - 2} {incr index} {
        lassign [lindex $items $index] inst child nets
        set right [edge_nets $inst $child $nets right]
        lassign [lindex $items [expr {$index + 1}]] next_inst next_child next_nets
        set next_left [edge_nets $next_inst $next_child $next_nets left]
        dict for {slot net} $right {
            if {[string match */* $net] || $net in {VDD VSS} || [dict exists $next_left $slot]} {
                continue
            }
            set between {}
            for {set later [expr {$index + 1}]} {$later < $count} {incr later} {
                lassign [lindex $items $later] other other_child other_nets
                set left [edge_nets $other $other_child $other_nets left]
                if {[dict exists $left $slot]} {
                    if {[dict get $left $slot] eq $net && $between ne {}} {
                        draw_bridge $net $slot $inst $other $between
                    }
                    break
                }
                if {[dict exists [edge_nets $other $other_child $other_nets right] $slot]} {
                    break
                }
                lappend between $other
            }
        }
    }
}

proc draw_bridge {net slot from to between} {
    global cell rule offsets extent plans frame
    lassign [split $slot :] layer index
    set y [row_y $index]
    set half [expr {$layer eq "metal1" ? $rule(pad_y) / 2 : $rule(m2) / 2}]
    set space [expr {$layer eq "metal1" ? $rule(m1_space) : $rule(m2_space)}]
    foreach inst $between {
        set child [dict get $cell(children) $inst]
        array set plan $plans($child)
        if {$plan(instances) ne {}} {
            fail "$cell(name): $net cannot be carried over $inst, which holds instances"
        }
        dict for {other rects} $plan(rects) {
            if {[string match "reserved *" $other]} {
                continue
            }
            foreach item $rects {
                lassign $item other_layer x0 y0 x1 y1
                if {$other_layer eq $layer && $y0 < $y + $half + $space && $y - $half - $space < $y1} {
                    fail "$cell(name): $net cannot be carried over $inst on $slot, which $other of $child uses"
                }
            }
        }
        array unset plan
    }
    set x0 [expr {$offsets($cell(name),$from) + $extent([dict get $cell(children) $from])}]
    set x1 $offsets($cell(name),$to)
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# TIES
# Ties a subcell's met2 port to a rail through met3. A met1 port is tied in
# a joint instead, since a via stack on its row could meet a shared line.
proc draw_tie {inst child_port rail_net} {
    global cell frame rule ports offsets
    set child [dict get $cell(children) $inst]
    lassign $ports($child,$child_port) layer x0 y0 x1 y1
    if {$layer ne "metal2"} {
        fail "$cell(name): $inst/$child_port is tied to $rail_net but lies on $layer off the edge"
    }
    set x [expr {($x0 + $x1) / 2 + $offsets($cell(name),$inst)}]
    set y [expr {($y0 + $y1) / 2}]

    # The stack sits far enough into the rail to keep its met3 inside the cell.
    set inset [expr {max($frame(rail), $rule(m3)) / 2}]
    if {$rail_net eq "VDD"} {
        set rail [expr {$frame(height) - $inset}]
    } else {
        set rail $inset
    }
    set v [expr {$rule(via1) / 2}]
    rect metal1 [expr {$x - $rule(via_pad_x) / 2}] [expr {$rail - $v}] [expr {$x + $rule(via_pad_x) / 2}] [expr {$rail + $v}]
    via_at via1 $x $rail $rule(via1)
    via2_stack $x $y
    via2_stack $x $rail
    set h [expr {$rule(m3) / 2}]
    rect metal3 [expr {$x - $h}] [expr {min($y, $rail) - $h}] [expr {$x + $h}] [expr {max($y, $rail) + $h}]
}

# PORTS
# Where each port is labelled: on a rail, on a pin of its net in the group,
# or on a patch over a subcell's label.
proc port_rect {port} {
    global cell rule ports offsets frame
    set width $cell(group_width)
    if {$port in {VDD VSS} && $width > 0} {
        set x [expr {$width / 2}]
        set h [expr {$rule(via2) / 2}]
        if {$port eq "VSS"} {
            return [list metal1 [expr {$x - $h}] 0 [expr {$x + $h}] $frame(rail)]
        }
        return [list metal1 [expr {$x - $h}] [expr {$frame(height) - $frame(rail)}] [expr {$x + $h}] $frame(height)]
    }
    # a column port, on the li1 column that assign_rows drew for it
    if {[info exists cell(columns)] && [lsearch -index 3 $cell(columns) $port] >= 0} {
        return [lindex [dict get $cell(rects) $port] 0]
    }
    if {[dict exists $cell(pins) $port]} {
        set y [row_y [dict get $cell(rows) $port]]
        set x [label_x $port]
        if {[net_layer $port] eq "metal2"} {
            set h [expr {$rule(via1) / 2}]
            return [list metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        }
        set px [expr {$rule(pad_x) / 2}]
        set py [expr {$rule(pad_y) / 2}]
        return [list metal1 [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]]
    }
    foreach item $cell(instances) {
        lassign $item inst child nets
        set index [lsearch -exact $nets $port]
        if {$index < 0} {
            continue
        }
        set child_port [lindex $ports($child) $index]
        lassign $ports($child,$child_port) layer x0 y0 x1 y1
        set dx $offsets($cell(name),$inst)
        return [list $layer [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
    }
    fail "$cell(name): port $port is drawn nowhere"
}

# A net reaching an edge is labelled on its pin nearest that edge, so that a
# tie drawn there stays clear of the rest of the group.
proc label_x {net} {
    global cell
    set pads [lsort -integer [dict get $cell(pads) $net]]
    if {"right" in [net_reach $net] && "left" ni [net_reach $net]} {
        return [lindex $pads end]
    }
    return [lindex $pads 0]
}

# CELLS
proc plan_cell {name} {
    global cell plans ports
    array unset cell
    set cell(name) $name
    lassign [read_netlist $name] ports($name) devices cell(instances)
    set cell(ports) $ports($name)
    set cell(devices) [dict create]
    foreach dev $devices {
        lassign $dev device side role drain gate source
        dict set cell(devices) $device [list $side $role $drain $gate $source]
    }
    set nets $cell(ports)
    foreach dev $devices {
        lappend nets {*}[lrange $dev 3 5]
    }
    foreach item $cell(instances) {
        lassign $item inst child child_nets
        if {![info exists ports($child)]} {
            fail "$name: subcell $child of $inst is not built before it"
        }
        if {[llength $child_nets] != [llength $ports($child)]} {
            fail "$name: $inst has [llength $child_nets] nets for [llength $ports($child)] ports"
        }
        lappend nets {*}$child_nets
    }
    set cell(nets) [lsort -unique $nets]
    set cell(pins) [dict create]
    set cell(rows) [dict create]
    set cell(rects) [dict create]
    if {[dict size $cell(devices)] > 0} {
        place_rows
        count_net_use
        assign_rows
    } else {
        set cell(group_width) 0
    }
    set plans($name) [array get cell]
}

proc draw_cell {name} {
    global cell plans ports offsets extent frame rule
    array unset cell
    array set cell $plans($name)
    cellname create $name
    load $name
    if {$cell(group_width) > 0} {
        draw_rows
        draw_channel
        draw_rails $cell(group_width)
    }

    set x $cell(group_width)
    set cell(children) [dict create]
    set cell(joint_ties) [dict create]
    set previous {}
    foreach item $cell(instances) {
        lassign $item inst child nets
        set left [dict create]
        if {$previous ne {}} {
            set left [edge_nets {*}$previous right]
        }
        set plan [joint_plan $left [edge_nets $inst $child $nets left]]
        if {$plan ne {}} {
            incr x [draw_joint $x {*}$plan]
            foreach tie [lindex $plan 2] {
                dict lappend cell(joint_ties) $inst [lindex $tie 0]
            }
        }
        set previous [list $inst $child $nets]
        place_instance $child $inst $x 0
        set offsets($name,$inst) $x
        dict set cell(children) $inst $child
        incr x $extent($child)
    }
    set extent($name) $x
    draw_bridges


    # met2 nets of the group that run on over the instances, moving to their
    # exit row through met3 just before the right edge
    if {$cell(instances) ne {}} {
        foreach hint [cell_edges] {
            lassign $hint net index layer reach
            if {$layer ne "metal2" || "right" ni $reach} {
                continue
            }
            set y [row_y [dict get $cell(rows) $net]]
            set exit [exit_row $net]
            set half [expr {$rule(m2) / 2}]
            if {$exit == [dict get $cell(rows) $net]} {
                rect metal2 [expr {$cell(group_width) - 1}] [expr {$y - $half}] $x [expr {$y + $half}]
                continue
            }
            set ye [row_y $exit]
            set jog [expr {$x - $rule(jog_inset)}]
            set m3 [expr {$rule(m3) / 2}]
            rect metal2 [expr {$cell(group_width) - 1}] [expr {$y - $half}] $jog [expr {$y + $half}]
            rect metal2 $jog [expr {$ye - $half}] $x [expr {$ye + $half}]
            via2_stack $jog $y
            via2_stack $jog $ye
            rect metal3 [expr {$jog - $m3}] [expr {min($y, $ye) - $m3}] [expr {$jog + $m3}] [expr {max($y, $ye) + $m3}]
        }
    }

    # nets tied to a rail at this level, where no joint has tied them
    foreach item $cell(instances) {
        lassign $item inst child nets
        foreach net $nets child_port $ports($child) {
            if {$net ni {VDD VSS} || $child_port eq $net} {
                continue
            }
            lassign $ports($child,$child_port) layer x0 y0 x1 y1
            if {$layer eq "metal1" && [dict exists $cell(joint_ties) $inst]} {
                set tied 0
                foreach index [dict get $cell(joint_ties) $inst] {
                    if {[row_y $index] == ($y0 + $y1) / 2} {
                        set tied 1
                    }
                }
                if {$tied} {
                    continue
                }
            }
            draw_tie $inst $child_port $net
        }
    }

    set index 1
    foreach port $ports($name) {
        set spot [port_rect $port]
        lassign $spot layer x0 y0 x1 y1
        rect $layer $x0 $y0 $x1 $y1
        label $port c $layer
        port make $index
        set ports($name,$port) $spot
        incr index
    }
}

proc write_gds {name folder} {
    load $name
    gds write [file join $folder $name.gds]
}
