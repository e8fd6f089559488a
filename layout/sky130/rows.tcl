# ROW DESCRIPTIONS
# A row is a list of diffusion chains, separated by "|". A chain names nets
# and devices in turn, net first and last, so that each device sits between
# its source and drain. A device named twice or more is drawn as that many
# fingers of equal width. A net written with a "+" for each step is a wider
# junction, which gives a gate pad room beside a stub. A chain may begin
# with @X, the least x of its first contact in internal units.
proc row {name side tokens} {
    global row_specs
    if {$side ni {n p}} {
        fail "$name: row side $side is neither n nor p"
    }
    set row_specs($name,$side) $tokens
}

# Gates drawn at one x, named by device and finger (xp3:2), or junctions,
# named by net and row (HOLD@n, or HOLD@n:2 for the second). Gates of one
# net share their poly.
proc align {name args} {
    global aligns
    lappend aligns($name) $args
}

# Tap diffusion under a rail at the x of a gate or junction of a row, or at
# @X in internal units: side n puts a p tap under VSS, side p an n tap under
# VDD.
proc tap {name side device} {
    global taps
    lappend taps($name) [list $side $device]
}

# DEVICE SIZES
proc role_size {role} {
    global size
    if {![info exists size($role)]} {
        fail "no size for role $role in params.tcl"
    }
    lassign $size($role) width length
    if {![string is double -strict $width] || ![string is double -strict $length]} {
        fail "size of $role is not two numbers: $size($role)"
    }
    return [list $width $length]
}

# Width of one finger and length in internal units. The finger must fit its
# band of the frame, and the fingers must add up to the role's width within
# half the 1 % that LVS allows.
proc finger_size {role side fingers} {
    global frame
    lassign [role_size $role] width length
    set finger [expr {round($width * 200.0 / $fingers)}]
    set drawn [expr {$finger * $fingers / 200.0}]
    if {abs($drawn - $width) > 0.005 * $width} {
        fail "role $role: $fingers fingers of [expr {$finger / 200.0}] um miss its width of $width um"
    }
    set band $frame(${side}_band)
    if {$finger > $band} {
        fail "role $role: a finger of [expr {$finger / 200.0}] um does not fit the $side band of [expr {$band / 200.0}] um"
    }
    set gate [expr {round($length * 200.0)}]
    if {abs($gate / 200.0 - $length) > 1e-6} {
        fail "role $role: length $length um is off the 5 nm grid"
    }
    if {$finger < 84 || $gate < 30} {
        fail "role $role: $width um by $length um is below the kit minimum"
    }
    return [list $finger $gate]
}

# PARSING
# Items of one row, in order: {junction NET EXTRA} and {gate DEVICE FINGER},
# with {break} between chains. EXTRA is the widening in internal units.
proc parse_row {side} {
    global cell row_specs rule
    set name $cell(name)
    if {![info exists row_specs($name,$side)]} {
        return {}
    }
    set items {}
    set expect net
    set count [dict create]
    set start {}
    foreach token $row_specs($name,$side) {
        if {[regexp {^@(\d+)$} $token -> start]} {
            if {$expect ne "net" && $items ne {}} {
                fail "$name: $token inside a $side chain"
            }
            continue
        }
        if {$token eq "|"} {
            if {$expect ne "device"} {
                fail "$name: a $side chain ends without a net"
            }
            lappend items break
            set expect net
            continue
        }
        if {[dict exists $cell(devices) $token]} {
            if {$expect ne "device"} {
                fail "$name: device $token follows no net in the $side row"
            }
            dict incr count $token
            lappend items [list gate $token [dict get $count $token]]
            set expect net
        } else {
            if {$expect eq "net" || [llength $items] == 0} {
                set extra 0
                if {[regexp {^(.+?)(\++)$} $token -> token marks]} {
                    set extra [expr {[string length $marks] * $rule(widen)}]
                }
                lappend items [list junction $token $extra]
                if {$start ne {}} {
                    dict set cell(starts) $side,[expr {[llength [lsearch -all -not -exact $items break]] - 1}] $start
                    set start {}
                }
                set expect device
            } else {
                fail "$name: two nets in a row, $token and [lindex $items end 1], in the $side row"
            }
        }
    }
    if {$items ne {} && $expect ne "device"} {
        fail "$name: the $side row ends without a net"
    }

    # Every device sits between its source and drain.
    for {set index 0} {$index < [llength $items]} {incr index} {
        set item [lindex $items $index]
        if {[lindex $item 0] ne "gate"} {
            continue
        }
        set device [lindex $item 1]
        lassign [dict get $cell(devices) $device] device_side role drain gate source
        if {$device_side ne $side} {
            fail "$name: $device is an ${device_side}fet in the $side row"
        }
        set left [lindex $items [expr {$index - 1}] 1]
        set right [lindex $items [expr {$index + 1}] 1]
        if {[lsort [list $left $right]] ne [lsort [list $drain $source]]} {
            fail "$name: $device lies between $left and $right, not $drain and $source"
        }
    }
    dict for {device fingers} $count {
        dict set cell(fingers) $device $fingers
    }
    return $items
}

# PLACEMENT
proc item_length {item} {
    global cell
    if {[lindex $item 0] ne "gate"} {
        return 0
    }
    set device [lindex $item 1]
    lassign [dict get $cell(devices) $device] side role
    lassign [finger_size $role $side [dict get $cell(fingers) $device]] finger gate
    return $gate
}

# Centre to centre of two neighbouring items. A gate of odd length has its
# extra unit on the right.
proc item_gap {previous item} {
    global rule
    if {[lindex $previous 0] eq "junction" && [lindex $item 0] eq "junction"} {
        return [expr {2 * $rule(chain_end) + $rule(diff_space) + [lindex $previous 2] / 2 + [lindex $item 2] / 2}]
    }
    set length [item_length $previous]
    set extra [expr {[lindex $previous 0] eq "junction" ? [lindex $previous 2] : [lindex $item 2]}]
    return [expr {$rule(junction) + $extra / 2 + $length - $length / 2 + [item_length $item] / 2}]
}

# Gap between items index and index + 1 of a row. A stub at either end of a
# chain stands as far from its gate as from a pad.
proc chain_gap {items index} {
    global rule
    set item [lindex $items $index]
    set next [lindex $items [expr {$index + 1}]]
    set gap [item_gap $item $next]
    set end {}
    if {[lindex $item 0] eq "junction" && [lindex $next 0] eq "gate" \
            && ($index == 0 || [lindex $items [expr {$index - 1}] 0] eq "junction")} {
        set end $item
    }
    set after [lindex $items [expr {$index + 2}]]
    if {[lindex $item 0] eq "gate" && [lindex $next 0] eq "junction" \
            && ($after eq {} || [lindex $after 0] eq "junction")} {
        set end $next
    }
    if {$end ne {} && [lindex $end 1] ni {VDD VSS}} {
        set gap [expr {max($gap, $rule(li) + $rule(li_space))}]
    }
    return $gap
}

proc place_rows {} {
    global cell aligns rule
    set name $cell(name)
    set cell(fingers) [dict create]
    set cell(starts) [dict create]
    foreach side {n p} {
        set items($side) {}
        foreach item [parse_row $side] {
            if {$item ne "break"} {
                lappend items($side) $item
            }
        }
    }
    foreach device [dict keys $cell(devices)] {
        if {![dict exists $cell(fingers) $device]} {
            fail "$name: device $device is in no row"
        }
    }

    # Where the width steps at a junction, the wider finger needs its
    # diffusion to run past its gate, and the step must clear the other gate.
    set step [expr {$rule(diff_past_gate) + $rule(poly_diff) - 2 * $rule(junction)}]
    foreach side {n p} {
        for {set index 1} {$index < [llength $items($side)] - 1} {incr index} {
            set item [lindex $items($side) $index]
            set before [lindex $items($side) [expr {$index - 1}]]
            set after [lindex $items($side) [expr {$index + 1}]]
            if {[lindex $item 0] ne "junction" || [lindex $before 0] ne "gate" || [lindex $after 0] ne "gate"} {
                continue
            }
            if {[lindex [gate_size $before] 0] != [lindex [gate_size $after] 0] && [lindex $item 2] < $step + $step % 2} {
                lset items($side) $index 2 [expr {$step + $step % 2}]
            }
        }
    }

    # Aligned gates, as pairs of item indices.
    set pairs {}
    if {[info exists aligns($name)]} {
        foreach group $aligns($name) {
            set found {}
            foreach reference $group {
                lassign [split $reference :] device finger
                if {$finger eq ""} {
                    set finger 1
                }
                set hit {}
                if {[regexp {^(.+)@([np])$} $device -> net side]} {
                    set found_junctions [lsearch -all -index 1 $items($side) $net]
                    set index [lindex $found_junctions [expr {$finger - 1}]]
                    if {$index ne {} && [lindex $items($side) $index 0] eq "junction"} {
                        set hit [list $side $index]
                    }
                }
                foreach side {n p} {
                    set index [lsearch -exact $items($side) [list gate $device $finger]]
                    if {$index >= 0} {
                        set hit [list $side $index]
                    }
                }
                if {$hit eq {}} {
                    fail "$name: align names $reference, which no row holds"
                }
                lappend found $hit
            }
            for {set i 1} {$i < [llength $found]} {incr i} {
                lappend pairs [list [lindex $found 0] [lindex $found $i]]
            }
        }
    }

    set floor $cell(starts)
    for {set round 0} {$round < 100} {incr round} {
        foreach side {n p} {
            set xs($side) {}
            set previous {}
            set x 0
            foreach item $items($side) index [lsearch -all $items($side) *] {
                if {$previous eq {}} {
                    set x $rule(edge_junction)
                } else {
                    incr x [chain_gap $items($side) [expr {$index - 1}]]
                }
                if {[dict exists $floor $side,$index]} {
                    set x [expr {max($x, [dict get $floor $side,$index])}]
                }
                lappend xs($side) $x
                set previous $item
            }
        }
        set changed 0
        foreach pair $pairs {
            lassign $pair first second
            set at {}
            foreach hit $pair {
                lassign $hit side index
                lappend at [lindex $xs($side) $index]
            }
            set x [expr {max([lindex $at 0], [lindex $at 1])}]
            foreach hit $pair value $at {
                if {$value < $x} {
                    lassign $hit side index
                    dict set floor $side,$index $x
                    set changed 1
                }
            }
        }
        if {!$changed} {
            break
        }
    }
    if {$changed} {
        fail "$name: aligned gates cannot be placed in order"
    }

    # A junction before a gate that alignment pushed right follows it.
    set width 0
    foreach side {n p} {
        set count [llength $items($side)]
        for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
            set item [lindex $items($side) $index]
            set next [lindex $items($side) [expr {$index + 1}]]
            if {[lindex $item 0] eq "junction" && [lindex $next 0] eq "gate"} {
                set gap [chain_gap $items($side) $index]
                set pulled [expr {[lindex $xs($side) [expr {$index + 1}]] - $gap}]
                lset xs($side) $index [expr {max([lindex $xs($side) $index], $pulled)}]
            }
        }
        set placed {}
        foreach item $items($side) x $xs($side) {
            lappend placed [concat $item $x]
        }
        set cell(items,$side) $placed
        if {$placed ne {}} {
            set width [expr {max($width, [lindex $placed end end] + $rule(edge_junction))}]
        }
    }
    set cell(group_width) $width
}

# Chains of placed items, each a list of alternating junctions and gates.
proc row_chains {side} {
    global cell
    set chains {}
    set chain {}
    foreach item $cell(items,$side) {
        if {$chain ne {} && [lindex $item 0] eq "junction" && [lindex $chain end 0] eq "junction"} {
            lappend chains $chain
            set chain {}
        }
        lappend chain $item
    }
    if {$chain ne {}} {
        lappend chains $chain
    }
    return $chains
}

proc gate_size {item} {
    global cell
    set device [lindex $item 1]
    lassign [dict get $cell(devices) $device] side role
    return [finger_size $role $side [dict get $cell(fingers) $device]]
}

# A junction is contacted unless its net joins just its two devices there.
proc junction_contacted {net} {
    global cell
    if {$net in $cell(ports) || $net in {VDD VSS}} {
        return 1
    }
    return [expr {[dict get $cell(net_use) $net] > 1}]
}

# Uses of each net that need a wire: contacted junctions, gates and
# instance pins. A junction between two devices counts once.
proc count_net_use {} {
    global cell
    set use [dict create]
    foreach side {n p} {
        foreach item $cell(items,$side) {
            dict incr use [lindex $item 1] 0
            if {[lindex $item 0] eq "junction"} {
                dict incr use [lindex $item 1]
            } else {
                set device [lindex $item 1]
                dict incr use [lindex [dict get $cell(devices) $device] 3]
            }
        }
    }
    foreach item $cell(instances) {
        foreach net [lindex $item 2] {
            dict incr use $net
        }
    }
    set cell(net_use) $use
}

# DRAWING THE ROWS
proc rect {layer x0 y0 x1 y1} {
    if {$x0 >= $x1 || $y0 >= $y1} {
        fail "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Vertical extent of a finger of width w: n fingers hang from the top of
# their band and p fingers stand on the bottom of theirs.
proc band {side width} {
    global frame
    if {$side eq "n"} {
        return [list [expr {$frame(n_top) - $width}] $frame(n_top)]
    }
    return [list $frame(p_bottom) [expr {$frame(p_bottom) + $width}]]
}

# Contacts of a junction, from the channel side into the band, and the li1
# that covers them. Contacts on a net other than the rail's keep their li1
# clear of the rail's li1.
proc junction_contacts {side x net width} {
    global frame rule cell
    lassign [band $side $width] low high
    set cut $rule(licon)
    set step [expr {2 * $cut}]
    set rail [expr {$side eq "n" ? "VSS" : "VDD"}]
    set limit_low [expr {$low + $rule(diff_licon_end)}]
    set limit_high [expr {$high - $rule(diff_licon_end)}]
    if {$net ne $rail} {
        set clear [expr {$frame(rail_li) + $rule(li_space) + $rule(li_licon)}]
        if {$side eq "n"} {
            set limit_low [expr {max($limit_low, $clear)}]
        } else {
            set limit_high [expr {min($limit_high, $frame(height) - $clear)}]
        }
    }
    set cuts {}
    if {$side eq "n"} {
        for {set top $limit_high} {$top - $cut >= $limit_low} {incr top -$step} {
            lappend cuts [expr {$top - $cut}]
        }
    } else {
        for {set bottom $limit_low} {$bottom + $cut <= $limit_high} {incr bottom $step} {
            lappend cuts $bottom
        }
    }
    if {$cuts eq {}} {
        fail "$cell(name): no room for a contact on $net in the $side row"
    }
    set diffc [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set h [expr {$cut / 2}]
    foreach y $cuts {
        rect $diffc [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y + $cut}]
    }
    set ys [lsort -integer $cuts]
    set bottom [expr {[lindex $ys 0] - $rule(li_licon)}]
    set top [expr {[lindex $ys end] + $cut + $rule(li_licon)}]
    set li [expr {$rule(li) / 2}]
    if {$net ni {VDD VSS}} {
        rect locali [expr {$x - $li}] $bottom [expr {$x + $li}] $top
        return
    }

    # A rail contact has its li1 wide rather than long, to keep the li1 off
    # the pad of a gate contacted on the nearest row.
    set bottom [lindex $ys 0]
    set top [expr {[lindex $ys end] + $cut}]
    set wide [expr {$h + $rule(li_licon)}]
    rect locali [expr {$x - $wide}] $bottom [expr {$x + $wide}] $top
    if {$net eq "VSS"} {
        rect locali [expr {$x - $li}] 0 [expr {$x + $li}] $top
        set rail [expr {$frame(rail) / 2}]
    } else {
        rect locali [expr {$x - $li}] $bottom [expr {$x + $li}] $frame(height)
        set rail [expr {$frame(height) - $frame(rail) / 2}]
    }
    rect viali [expr {$x - $h}] [expr {$rail - $h}] [expr {$x + $h}] [expr {$rail + $h}]
}

proc draw_rows {} {
    global cell frame rule
    set diff(n) ndiff
    set diff(p) pdiff
    foreach side {n p} {
        set cell(diffusion,$side) {}
        foreach chain [row_chains $side] {
            set last [expr {[llength $chain] - 1}]
            for {set index 0} {$index <= $last} {incr index} {
                set item [lindex $chain $index]
                set x [lindex $item end]
                if {[lindex $item 0] eq "gate"} {
                    lassign [gate_size $item] width length
                    lassign [band $side $width] low high
                    set left [lindex $chain [expr {$index - 1}] end]
                    set right [lindex $chain [expr {$index + 1}] end]
                    set x0 [expr {$x - $length / 2}]
                    set x1 [expr {$x0 + $length}]
                    set left [expr {min($left, $x0 - $rule(diff_past_gate))}]
                    set right [expr {max($right, $x1 + $rule(diff_past_gate))}]
                    rect $diff($side) $left $low $right $high
                    lappend cell(diffusion,$side) [list $left $right $width]
                    if {$side eq "n"} {
                        rect poly $x0 [expr {$low - $rule(endcap)}] $x1 $high
                    } else {
                        rect poly $x0 $low $x1 [expr {$high + $rule(endcap)}]
                    }
                    continue
                }

                # junction: contact region over the narrower neighbour
                set widths {}
                foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
                    if {$neighbour >= 0 && $neighbour <= $last} {
                        lappend widths [lindex [gate_size [lindex $chain $neighbour]] 0]
                    }
                }
                set width [tcl::mathfunc::min {*}$widths]
                lassign [band $side $width] low high
                set net [lindex $item 1]
                set reach [expr {$rule(licon) / 2 + $rule(diff_licon)}]
                set x0 [expr {$x - $reach}]
                set x1 [expr {$x + $reach}]
                if {$index == 0} {
                    set x0 [expr {$x - $rule(chain_end)}]
                }
                if {$index == $last} {
                    set x1 [expr {$x + $rule(chain_end)}]
                }
                rect $diff($side) $x0 $low $x1 $high
                lappend cell(diffusion,$side) [list $x0 $x1 $width]
                if {[junction_contacted $net]} {
                    junction_contacts $side $x $net $width
                }
            }
        }
    }
}

# x of a gate (xn1, xp3:2) or junction (VDD, VDD:2) in a row, or empty.
proc item_x {side reference} {
    global cell
    lassign [split $reference :] name count
    if {$count eq ""} {
        set count 1
    }
    set seen 0
    foreach item $cell(items,$side) {
        if {([lindex $item 0] eq "gate" && [lrange $item 1 2] eq [list $name $count]) \
                || ([lindex $item 0] eq "junction" && [lindex $item 1] eq $name && [incr seen] == $count)} {
            return [lindex $item end]
        }
    }
    return {}
}

# RAILS, TAPS AND WELL
proc draw_rails {width} {
    global frame rule cell taps
    set top $frame(height)
    rect metal1 0 0 $width $frame(rail)
    rect locali 0 0 $width $frame(rail_li)
    rect metal1 0 [expr {$top - $frame(rail)}] $width $top
    rect locali 0 [expr {$top - $frame(rail_li)}] $width $top
    rect nwell 0 $frame(well_bottom) $width $top

    if {![info exists taps($cell(name))]} {
        return
    }
    set h [expr {$rule(licon) / 2}]
    set t [expr {$rule(tap) / 2}]
    foreach tap $taps($cell(name)) {
        lassign $tap side reference
        if {![regexp {^@(\d+)$} $reference -> x]} {
            set x [item_x $side $reference]
        }
        if {$x eq {}} {
            fail "$cell(name): tap at $reference, which the $side row lacks"
        }
        tap_clearance $side $x $reference
        if {$side eq "p"} {
            draw_n_tap $x
        } else {
            draw_p_tap $x
        }
    }
}

# A tap shares its strip with the narrow fingers only, so every diffusion
# wider than frame(tap_finger) keeps the diffusion spacing from it.
proc tap_clearance {side x reference} {
    global cell frame rule
    set reach [expr {$rule(tap) / 2 + $rule(diff_space)}]
    foreach diffusion $cell(diffusion,$side) {
        lassign $diffusion x0 x1 width
        if {$width > $frame(tap_finger) && $x0 < $x + $reach && $x - $reach < $x1} {
            fail "$cell(name): the $side tap at $reference lies beside a diffusion [expr {$width / 200.0}] um wide"
        }
    }
}

proc draw_p_tap {x} {
    global frame rule
    set h [expr {$rule(licon) / 2}]
    set t [expr {$rule(tap) / 2}]
    set y1 $rule(tap_height)
    rect psubdiff [expr {$x - $t}] 0 [expr {$x + $t}] $y1
    set cy [expr {$y1 / 2}]
    rect psubdiffcont [expr {$x - $h}] [expr {$cy - $h}] [expr {$x + $h}] [expr {$cy + $h}]
    rect locali [expr {$x - $h - $rule(li_licon)}] 0 [expr {$x + $h + $rule(li_licon)}] $frame(rail_li)
}

# The n tap keeps the well's enclosure below the cell top.
proc draw_n_tap {x} {
    global frame rule
    set h [expr {$rule(licon) / 2}]
    set t [expr {$rule(tap) / 2}]
    set top $frame(height)
    set y1 [expr {$top - $rule(well_diff)}]
    set y0 [expr {$y1 - $rule(tap_height)}]
    rect nsubdiff [expr {$x - $t}] $y0 [expr {$x + $t}] $y1
    set cy [expr {($y0 + $y1) / 2}]
    rect nsubdiffcont [expr {$x - $h}] [expr {$cy - $h}] [expr {$x + $h}] [expr {$cy + $h}]
    rect locali [expr {$x - $h}] [expr {$cy - $h - $rule(li_licon)}] [expr {$x + $h}] $top
}
