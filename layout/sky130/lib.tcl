# RULES
# Coordinates are in Magic internal units of 5 nm. Sizes in params.tcl are in um.
set rule(margin) 40         ;# device footprint to cell edge
set rule(gap) 60            ;# footprint to footprint in a row
set rule(diff_margin) 64    ;# diffusion to cell edge
set rule(diff_gap) 128      ;# diffusion to diffusion, so that implants clear psdm.1 and nsdm.1
set rule(stub) 52           ;# met1 stub width, also the via1 size
set rule(via_end) 6         ;# met1 past a via1 at the end of a stub
set rule(m1_space) 30
set rule(via_space) 12      ;# via1 to via1, drawn
set rule(track_end) 20      ;# met2 past the last via1 of a track
set rule(pitch) 96          ;# track pitch
set rule(tap) 82            ;# tap strip and rail height
set rule(tap_gap) 68        ;# diffusion to tap strip
set rule(tap_pitch) 96
set rule(contact) 34
set rule(via2) 56
set rule(m3) 66
set rule(well_over) 40      ;# nwell past the n tap

proc fail {message} {
    error "layout: $message"
}

# DEVICE GEOMETRY
# Magic saves a cell in lambda, two internal units, unless a magscale line
# says otherwise, as it does when some edge is off the lambda grid.
proc read_rects {path} {
    set rects [dict create]
    set layer ""
    set scale 2
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            if {(2 * $numerator) % $denominator != 0} {
                fail "$path has magscale $numerator $denominator"
            }
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                                           [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    close $handle
    return $rects
}

proc bounds {rects} {
    set box {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$box eq {}} {
            set box $rect
            continue
        }
        lassign $box bx0 by0 bx1 by1
        set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                     [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
    }
    return $box
}

proc middle {low high} {
    return [expr {($low + $high) / 2}]
}

# Draws the device of one role once and measures it from its saved view,
# because the generator offsets the diffusion by the size of its gate contact.
proc device {role} {
    global size devices rule scratch
    if {[info exists devices($role)]} {
        return $devices($role)
    }
    if {![info exists size($role)]} {
        fail "no size for role $role in params.tcl"
    }
    lassign $size($role) width length
    if {![string is double -strict $width] || ![string is double -strict $length]} {
        fail "size of $role is not two numbers: $size($role)"
    }
    if {[string match *_n $role]} {
        set side n
        set generator sky130::sky130_fd_pr__nfet_01v8
        set contacts {topc 1 botc 0}
        set diff_layers {ndiff nmos ndiffc}
    } elseif {[string match *_p $role]} {
        set side p
        set generator sky130::sky130_fd_pr__pfet_01v8
        set contacts {topc 0 botc 1}
        set diff_layers {pdiff pmos pdiffc}
    } else {
        fail "role $role is neither _n nor _p"
    }

    # Roles of one size share a generated cell.
    set key [list $side $width $length]
    foreach {other dev} [array get devices] {
        if {[dict get $dev key] eq $key} {
            set devices($role) $dev
            return $dev
        }
    }
    set cell [magic::gencell_makecell $generator w $width l $length nf 1 m 1 \
                  guard 0 {*}$contacts]
    load $cell
    cellname filepath $cell $scratch
    save
    set rects [read_rects $scratch/$cell.mag]

    set diff_rects {}
    foreach layer $diff_layers {
        if {[dict exists $rects $layer]} {
            lappend diff_rects {*}[dict get $rects $layer]
        }
    }
    lassign [bounds $diff_rects] dx0 dy0 dx1 dy1

    # gate pad, and the two source and drain strips
    set pad {}
    set left {}
    set right {}
    foreach rect [dict get $rects metal1] {
        lassign $rect x0 y0 x1 y1
        if {$y0 >= $dy1 || $y1 <= $dy0} {
            lappend pad $rect
        } elseif {$x1 <= 0} {
            lappend left $rect
        } elseif {$x0 >= 0} {
            lappend right $rect
        }
    }
    if {$pad eq {} || $left eq {} || $right eq {}} {
        fail "unexpected metal1 in the device of $role"
    }
    lassign [bounds $pad] px0 py0 px1 py1
    lassign [bounds $left] lx0 ly0 lx1 ly1
    lassign [bounds $right] rx0 ry0 rx1 ry1

    set outline {}
    dict for {layer list} $rects {
        if {$layer ni {checkpaint nwell}} {
            lappend outline {*}$list
        }
    }
    lassign [bounds $outline] ox0 oy0 ox1 oy1

    # Source and drain stubs clear the gate pad by the met1 space.
    set half [expr {max(-$px0, $px1)}]
    set clear [expr {$half + $rule(m1_space) + $rule(stub) / 2}]
    set left_x [expr {min([middle $lx0 $lx1], -$clear)}]
    set right_x [expr {max([middle $rx0 $rx1], $clear)}]

    set well 0
    if {[dict exists $rects nwell]} {
        lassign [bounds [dict get $rects nwell]] wx0 wy0 wx1 wy1
        set well [expr {$dy0 - $wy0}]
    }

    set devices($role) [dict create key $key cell $cell side $side \
        diff [list $dx0 $dy0 $dx1 $dy1] pad [list $px0 $py0 $px1 $py1] \
        left_x $left_x right_x $right_x \
        foot [list [expr {min($ox0, $left_x - $rule(stub) / 2)}] \
                   [expr {max($ox1, $right_x + $rule(stub) / 2)}]] \
        well $well]
    return $devices($role)
}

# FRAME
# One vertical frame serves every cell, so that rails, wells and tracks line
# up when cells abut. Device diffusions are aligned on the channel side.
proc setup_frame {} {
    global size frame rule plans
    set n_width 0
    set n_pad 0
    set p_width 0
    set p_pad 0
    set p_well 0
    foreach role [lsort [array names size]] {
        set dev [device $role]
        lassign [dict get $dev diff] dx0 dy0 dx1 dy1
        lassign [dict get $dev pad] px0 py0 px1 py1
        if {[dict get $dev side] eq "n"} {
            set n_width [expr {max($n_width, $dy1 - $dy0)}]
            set n_pad [expr {max($n_pad, $py1 - $dy1)}]
        } else {
            set p_width [expr {max($p_width, $dy1 - $dy0)}]
            set p_pad [expr {max($p_pad, $dy0 - $py0)}]
            set p_well [expr {max($p_well, [dict get $dev well])}]
        }
    }
    set via_half [expr {$rule(stub) / 2 + $rule(via_end)}]
    set frame(vss_top) [expr {-$n_width - $rule(tap_gap)}]
    set frame(vss_bottom) [expr {$frame(vss_top) - $rule(tap)}]
    set frame(slot0) [expr {$n_pad + $rule(m1_space) + $via_half}]
    set frame(slots) 0
    foreach name [array names plans] {
        set frame(slots) [expr {max($frame(slots), [dict get $plans($name) slot_count])}]
    }
    set last [expr {$frame(slot0) + ($frame(slots) - 1) * $rule(pitch)}]
    set frame(p_base) [expr {$last + $via_half + $rule(m1_space) + $p_pad}]
    set frame(vdd_bottom) [expr {$frame(p_base) + $p_width + $rule(tap_gap)}]
    set frame(vdd_top) [expr {$frame(vdd_bottom) + $rule(tap)}]
    set frame(well_bottom) [expr {$frame(p_base) - $p_well}]
    set frame(well_top) [expr {$frame(vdd_top) + $rule(well_over)}]
}

proc slot_y {slot} {
    global frame rule
    return [expr {$frame(slot0) + $slot * $rule(pitch)}]
}

# DRAWING
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc via1_at {x y} {
    global rule
    set h [expr {$rule(stub) / 2}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via2_at {x y} {
    global rule
    set h [expr {$rule(via2) / 2}]
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stub {x y0 y1} {
    global rule
    set h [expr {$rule(stub) / 2}]
    rect metal1 [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}

# Tap strip with its rail, contacts on a fixed pitch from the left edge. The
# diffusion stops short of the cell edges, where the well of a lone cell ends.
proc tap_rail {x0 x1 y0 y1 diff contact} {
    global rule
    rect $diff [expr {$x0 + $rule(margin)}] $y0 [expr {$x1 - $rule(margin)}] $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    set h [expr {$rule(contact) / 2}]
    set yc [middle $y0 $y1]
    set inset [expr {$rule(margin) + ($rule(tap) - $rule(contact)) / 2}]
    for {set x [expr {$x0 + $inset + $h}]} \
        {$x + $h + $inset <= $x1} {incr x $rule(tap_pitch)} {
        rect $contact [expr {$x - $h}] [expr {$yc - $h}] [expr {$x + $h}] [expr {$yc + $h}]
        rect mcon [expr {$x - $h}] [expr {$yc - $h}] [expr {$x + $h}] [expr {$yc + $h}]
    }
}

# Magic reports a failed placement without a Tcl error, so it is checked here.
proc place_instance {child name x y} {
    getcell $child child 0 0 parent $x $y
    identify $name
    if {[instance list exists $name] eq ""} {
        fail "could not place $child as $name"
    }
}

# FLOORPLAN HINTS
# A track fixed to a slot, running to the group edges named (left, right),
# so that it meets the same track of the cell that abuts there.
proc track {name net index args} {
    global hints
    lappend hints($name) [list $net $index $args]
}

# NETLIST
proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Logical lines of a SPICE file, with continuations joined, comments and
# parameters dropped, split into words.
proc spice_lines {path} {
    set lines {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                fail "$path starts with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    foreach line $lines {
        regsub -all {\$.*$} $line "" line
        regsub -all {\S+\s*=\s*('[^']*'|"[^"]*"|\{[^\}]*\}|\S+)} $line "" line
        lappend result [regexp -all -inline {\S+} $line]
    }
    return $result
}

# Ports, devices and subcells from the schematic, and each device's role
# from its template. Device names are matched without regard to case.
proc read_netlist {name} {
    set roles [dict create]
    set template [read_text cotally/templates/$name.spice.j2]
    foreach {all call device role} [regexp -all -inline \
            {(nfet|pfet)\(\s*"([^"]+)"(?:\s*,\s*"[^"]*"){4}\s*,\s*"([^"]+)"\s*\)} $template] {
        dict set roles [string tolower $device] $role
    }

    set path cells/sky130/$name.spice
    set ports {}
    set devices {}
    set instances {}
    set inside 0
    set found 0
    foreach words [spice_lines $path] {
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
            if {$inside} {
                set ports [lrange $words 2 end]
                set found 1
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $head 0] ne "x"} {
            fail "$name: cannot draw [join $words]"
        }
        set device [lindex $words 0]
        set model [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {[regexp {^sky130_fd_pr__([np])fet_01v8$} $model -> side]} {
            if {[llength $nets] != 4} {
                fail "$name: $device has [llength $nets] terminals"
            }
            lassign $nets drain gate source bulk
            if {![dict exists $roles $head]} {
                fail "$name: device $device has no role in its template"
            }
            set role [dict get $roles $head]
            if {![string match *_$side $role]} {
                fail "$name: $device is a ${side}fet but has role $role"
            }
            set rail [expr {$side eq "n" ? "VSS" : "VDD"}]
            if {$bulk ne $rail} {
                fail "$name: $device has its body on $bulk, not $rail"
            }
            lappend devices [list $device $side $role $drain $gate $source]
        } elseif {[string match sky130* $model]} {
            fail "$name: $device is a $model, which this layout does not draw"
        } else {
            lappend instances [list $device $model $nets]
        }
    }
    if {!$found} {
        fail "no .subckt $name in $path"
    }
    return [list $ports $devices $instances]
}

# PAIRING AND SLOTS
proc channel_net {net} {
    return [expr {$net ni {VDD VSS}}]
}

# Orders a pair's source and drain so that each side carries one net or a
# supply, where it can.
proc orient {n_device p_device} {
    lassign $n_device - - - n_drain n_gate n_source
    lassign $p_device - - - p_drain p_gate p_source
    set best {}
    set best_cost 100
    foreach n_sides [list [list $n_drain $n_source] [list $n_source $n_drain]] {
        foreach p_sides [list [list $p_drain $p_source] [list $p_source $p_drain]] {
            set cost 0
            foreach n_net $n_sides p_net $p_sides {
                if {$n_net ne $p_net && [channel_net $n_net] && [channel_net $p_net]} {
                    incr cost
                }
            }
            if {$cost < $best_cost} {
                set best [list $n_sides $p_sides]
                set best_cost $cost
            }
        }
    }
    return $best
}

proc shared_nets {a b} {
    set count 0
    foreach net [lrange $a 3 5] {
        if {[channel_net $net] && $net in [list [lindex $b 3] [lindex $b 5]]} {
            incr count
        }
    }
    return $count
}

# Pairs every n device with a p device of the same gate, and then with one
# that shares a source or drain, in schematic order.
proc make_columns {devices} {
    set free_p {}
    foreach dev $devices {
        if {[lindex $dev 1] eq "p"} {
            lappend free_p $dev
        }
    }
    set partner [dict create]
    foreach pass {gate drain} {
        foreach dev $devices {
            if {[lindex $dev 1] ne "n" || [dict exists $partner [lindex $dev 0]]} {
                continue
            }
            set best -1
            set best_score -1
            foreach index [lsearch -all $free_p *] {
                set other [lindex $free_p $index]
                set score [shared_nets $dev $other]
                if {$pass eq "gate" && [lindex $other 4] ne [lindex $dev 4]} {
                    continue
                }
                if {$pass eq "drain" && $score == 0} {
                    continue
                }
                if {$score > $best_score} {
                    set best $index
                    set best_score $score
                }
            }
            if {$best >= 0} {
                dict set partner [lindex $dev 0] [lindex $free_p $best]
                dict set partner [lindex [lindex $free_p $best] 0] paired
                set free_p [lreplace $free_p $best $best]
            }
        }
    }

    set columns {}
    set edges {}
    foreach dev $devices {
        lassign $dev name side role drain gate source
        if {$side eq "p"} {
            if {![dict exists $partner $name]} {
                lappend columns [list {} [list $name $role $drain $gate $source]]
            }
            continue
        }
        if {![dict exists $partner $name]} {
            lappend columns [list [list $name $role $drain $gate $source] {}]
            continue
        }
        set other [dict get $partner $name]
        lassign [orient $dev $other] n_sides p_sides
        set n_spec [list $name $role [lindex $n_sides 0] $gate [lindex $n_sides 1]]
        set p_spec [list [lindex $other 0] [lindex $other 2] [lindex $p_sides 0] \
                        [lindex $other 4] [lindex $p_sides 1]]
        lappend columns [list $n_spec $p_spec]
        foreach i {2 3 4} {
            set low [lindex $n_spec $i]
            set high [lindex $p_spec $i]
            if {$low ne $high && [channel_net $low] && [channel_net $high]} {
                lappend edges [list $low $high]
            }
        }
    }
    return [list $columns $edges]
}

# Hinted nets keep their slots. The others take free slots in order of
# appearance, above every net that a paired stub needs below them.
proc assign_slots {name nets edges} {
    global hints
    set slots [dict create]
    set reach [dict create]
    if {[info exists hints($name)]} {
        foreach hint $hints($name) {
            lassign $hint net index edges_to
            dict for {other taken} $slots {
                if {$taken == $index} {
                    fail "$name: slot $index is given to both $other and $net"
                }
            }
            dict set slots $net $index
            dict set reach $net $edges_to
        }
    }
    set waiting {}
    foreach net $nets {
        if {[channel_net $net] && ![dict exists $slots $net] && $net ni $waiting} {
            lappend waiting $net
        }
    }
    while {$waiting ne {}} {
        set pick [lindex $waiting 0]
        foreach net $waiting {
            set ready 1
            foreach edge $edges {
                if {[lindex $edge 1] eq $net && [lindex $edge 0] in $waiting} {
                    set ready 0
                }
            }
            if {$ready} {
                set pick $net
                break
            }
        }
        set floor 0
        foreach edge $edges {
            lassign $edge low high
            if {$high eq $pick && [dict exists $slots $low]} {
                set floor [expr {max($floor, [dict get $slots $low] + 1)}]
            }
        }
        set taken [dict values $slots]
        set index $floor
        while {$index in $taken} {
            incr index
        }
        dict set slots $pick $index
        dict set reach $pick {}
        set waiting [lsearch -all -inline -exact -not $waiting $pick]
    }
    return [list $slots $reach]
}

# PLACEMENT

proc net_slot {net} {
    global cell
    if {![dict exists $cell(slots) $net]} {
        fail "$cell(name): net $net has no slot"
    }
    return [dict get $cell(slots) $net]
}

# Pins of a device whose gate is at x: {x net}.
proc device_pins {spec x} {
    lassign $spec name role left gate right
    set dev [device $role]
    return [list [list [expr {$x + [dict get $dev left_x]}] $left] \
                 [list $x $gate] \
                 [list [expr {$x + [dict get $dev right_x]}] $right]]
}

# An n stub runs up to its track and a p stub down to its own. Where they
# share an x, the n track must lie lower, or the stubs would meet.
proc pins_clash {side pins placed} {
    global rule
    set reach [expr {$rule(stub) + $rule(m1_space)}]
    foreach pin $pins {
        lassign $pin x net
        if {![channel_net $net]} {
            continue
        }
        foreach other $placed {
            lassign $other other_side other_x other_net
            if {$other_side eq $side || abs($other_x - $x) >= $reach} {
                continue
            }
            if {$other_net eq $net || ![channel_net $other_net]} {
                continue
            }
            if {$side eq "n"} {
                set low [net_slot $net]
                set high [net_slot $other_net]
            } else {
                set low [net_slot $other_net]
                set high [net_slot $net]
            }
            if {$low >= $high} {
                return 1
            }
        }
    }
    return 0
}

proc tagged {side pins} {
    set result {}
    foreach pin $pins {
        lappend result [list $side {*}$pin]
    }
    return $result
}

proc place_devices {} {
    global cell rule
    # first free x for metal and for diffusion, in each row
    foreach side {n p} {
        set cursor($side) $rule(margin)
        set diff_cursor($side) $rule(diff_margin)
    }
    set placed {}
    set cell(placed) {}
    foreach column $cell(columns) {
        set specs [dict create]
        set start [dict create]
        foreach side {n p} spec $column {
            if {$spec eq {}} {
                continue
            }
            set dev [device [lindex $spec 1]]
            if {[dict get $dev side] ne $side} {
                fail "$cell(name): [lindex $spec 0] is in the wrong row"
            }
            dict set specs $side $spec
            dict set start $side [expr {max($cursor($side) - [lindex [dict get $dev foot] 0], \
                                            $diff_cursor($side) - [lindex [dict get $dev diff] 0])}]
        }
        set base 0
        dict for {side x} $start {
            set base [expr {max($base, $x)}]
        }
        set done 0
        for {set shift 0} {$shift <= 4000 && !$done} {incr shift 10} {
            foreach moved [dict keys $specs] {
                set trial [dict create]
                set pins {}
                dict for {side spec} $specs {
                    set x $base
                    if {$side eq $moved} {
                        incr x $shift
                    }
                    dict set trial $side $x
                    lappend pins {*}[tagged $side [device_pins $spec $x]]
                }
                set clash 0
                foreach pin $pins {
                    lassign $pin side x net
                    if {[pins_clash $side [list [list $x $net]] [concat $placed $pins]]} {
                        set clash 1
                        break
                    }
                }
                if {!$clash} {
                    set done 1
                    break
                }
            }
        }
        if {!$done} {
            fail "$cell(name): no clash-free place for column $column"
        }
        lappend placed {*}$pins
        dict for {side x} $trial {
            set spec [dict get $specs $side]
            lappend cell(placed) [list $side $x $spec]
            set dev [device [lindex $spec 1]]
            set cursor($side) [expr {$x + [lindex [dict get $dev foot] 1] + $rule(gap)}]
            set diff_cursor($side) [expr {$x + [lindex [dict get $dev diff] 2] + $rule(diff_gap)}]
        }
    }
    set right 0
    foreach side {n p} {
        set right [expr {max($right, $cursor($side) - $rule(gap) + $rule(margin), \
                             $diff_cursor($side) - $rule(diff_gap) + $rule(diff_margin))}]
    }
    if {$cell(columns) eq {}} {
        set right 0
    }
    set cell(group_width) $right
}

# GROUP DRAWING
proc draw_group {} {
    global cell frame rule
    set width $cell(group_width)
    set via_half [expr {$rule(stub) / 2 + $rule(via_end)}]
    set vias [dict create]
    set channel_pins {}

    foreach item $cell(placed) {
        lassign $item side x spec
        lassign $spec name role left gate right
        set dev [device $role]
        lassign [dict get $dev diff] dx0 dy0 dx1 dy1
        lassign [dict get $dev pad] px0 py0 px1 py1
        if {$side eq "n"} {
            set y [expr {-$dy1}]
        } else {
            set y [expr {$frame(p_base) - $dy0}]
        }
        place_instance [dict get $dev cell] $name $x $y

        foreach pin [device_pins $spec $x] terminal {left gate right} {
            lassign $pin pin_x net
            if {$terminal eq "gate"} {
                if {$side eq "n"} {
                    set from [expr {$y + $py0}]
                } else {
                    set from [expr {$y + $py1}]
                }
            } elseif {$side eq "n"} {
                set from [expr {$y + ($net eq "VSS" ? $dy1 : $dy0)}]
            } else {
                set from [expr {$y + ($net eq "VDD" ? $dy0 : $dy1)}]
            }
            if {$net eq "VSS"} {
                if {$side ne "n" || $terminal eq "gate"} {
                    fail "$cell(name): $name ties $terminal to VSS"
                }
                stub $pin_x $from [middle $frame(vss_bottom) $frame(vss_top)]
            } elseif {$net eq "VDD"} {
                if {$side ne "p" || $terminal eq "gate"} {
                    fail "$cell(name): $name ties $terminal to VDD"
                }
                stub $pin_x $from [middle $frame(vdd_bottom) $frame(vdd_top)]
            } else {
                set track [slot_y [net_slot $net]]
                if {$side eq "n"} {
                    stub $pin_x $from [expr {$track + $via_half}]
                } else {
                    stub $pin_x $from [expr {$track - $via_half}]
                }
                # A stub close to one already on the track shares its via
                # through the join drawn below.
                set near 0
                if {[dict exists $vias $net]} {
                    foreach via [dict get $vias $net] {
                        if {abs($via - $pin_x) < $rule(stub) + $rule(via_space)} {
                            set near 1
                        }
                    }
                }
                if {!$near} {
                    via1_at $pin_x $track
                    dict lappend vias $net $pin_x
                }
                lappend channel_pins [list $side $pin_x $net]
            }
        }
    }

    # An n stub and a p stub of one net that end on their track too close
    # to clear the met1 space are joined there.
    set reach [expr {$rule(stub) + $rule(m1_space)}]
    set h [expr {$rule(stub) / 2}]
    foreach pin $channel_pins {
        lassign $pin side x net
        if {$side ne "n"} {
            continue
        }
        foreach other $channel_pins {
            lassign $other other_side other_x other_net
            if {$other_side eq "p" && $other_net eq $net && $other_x != $x \
                    && abs($other_x - $x) < $reach} {
                set y [slot_y [net_slot $net]]
                rect metal1 [expr {min($x, $other_x) - $h}] [expr {$y - $via_half}] \
                    [expr {max($x, $other_x) + $h}] [expr {$y + $via_half}]
            }
        }
    }

    # tracks
    set cell(tracks) [dict create]
    set h [expr {$rule(stub) / 2}]
    dict for {net index} $cell(slots) {
        set reach [dict get $cell(reach) $net]
        set xs {}
        if {[dict exists $vias $net]} {
            set xs [lsort -integer [dict get $vias $net]]
        }
        if {$xs eq {} && $reach eq {}} {
            fail "$cell(name): net $net has a slot but no pin"
        }
        if {$xs ne {}} {
            set x0 [expr {[lindex $xs 0] - $h - $rule(track_end)}]
            set x1 [expr {[lindex $xs end] + $h + $rule(track_end)}]
        } else {
            set x0 $rule(margin)
            set x1 [expr {$width - $rule(margin)}]
        }
        if {"left" in $reach} {
            set x0 0
        }
        if {"right" in $reach} {
            set x1 $width
        }
        if {$x0 < 0 || $x1 > $width} {
            fail "$cell(name): track of $net leaves the group"
        }
        set y [slot_y $index]
        rect metal2 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
        dict set cell(tracks) $net [list $x0 $x1 $y $xs]
    }

    # rails, taps and well
    if {$width > 0} {
        tap_rail 0 $width $frame(vss_bottom) $frame(vss_top) psd psc
        tap_rail 0 $width $frame(vdd_bottom) $frame(vdd_top) nsd nsc
        rect nwell 0 $frame(well_bottom) $width $frame(well_top)
    }
}

# A spot on a track that keeps clear of its via1s, for a label or a via2.
proc track_spot {net} {
    global cell rule
    lassign [dict get $cell(tracks) $net] x0 x1 y xs
    set h [expr {$rule(via2) / 2}]
    set best {}
    set best_gap -1
    for {set x [expr {$x0 + $h + $rule(track_end)}]} \
        {$x <= $x1 - $h - $rule(track_end)} {incr x 10} {
        set gap 100000
        foreach via $xs {
            set gap [expr {min($gap, abs($via - $x))}]
        }
        if {$gap > $best_gap} {
            set best $x
            set best_gap $gap
        }
    }
    if {$best eq {}} {
        fail "$cell(name): track of $net is too short for a label"
    }
    return [list $best $y]
}

# PORTS
proc rail_spot {net} {
    global cell frame rule
    set x [expr {$cell(group_width) / 2}]
    set h [expr {$rule(via2) / 2}]
    if {$net eq "VSS"} {
        return [list metal1 [expr {$x - $h}] $frame(vss_bottom) [expr {$x + $h}] $frame(vss_top)]
    }
    return [list metal1 [expr {$x - $h}] $frame(vdd_bottom) [expr {$x + $h}] $frame(vdd_top)]
}

# Where each port is labelled, in this cell's own paint where it has some,
# or else on a patch over a subcell's label.
proc port_rect {port} {
    global cell rule ports offsets
    if {$port in {VDD VSS} && $cell(group_width) > 0} {
        return [rail_spot $port]
    }
    if {[dict exists $cell(tracks) $port]} {
        lassign [track_spot $port] x y
        set h [expr {$rule(via2) / 2}]
        set v [expr {$rule(stub) / 2}]
        return [list metal2 [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]]
    }
    foreach item $cell(instances) {
        lassign $item inst child nets
        set index [lsearch -exact $nets $port]
        if {$index < 0} {
            continue
        }
        if {$port in $ports($child) && [lindex $nets [lsearch -exact $ports($child) $port]] eq $port} {
            set index [lsearch -exact $ports($child) $port]
        }
        set child_port [lindex $ports($child) $index]
        lassign $ports($child,$child_port) layer x0 y0 x1 y1
        set dx $offsets($cell(name),$inst)
        return [list $layer [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
    }
    fail "$cell(name): port $port is drawn nowhere"
}

# Ties a subcell's track to a rail through met3, above it for VDD and below
# it for VSS.
proc draw_tie {inst child_port rail_net} {
    global cell frame rule ports offsets
    set child [dict get $cell(children) $inst]
    lassign $ports($child,$child_port) layer x0 y0 x1 y1
    if {$layer ne "metal2"} {
        fail "$cell(name): $inst/$child_port is not on a track"
    }
    set x [expr {[middle $x0 $x1] + $offsets($cell(name),$inst)}]
    set y [middle $y0 $y1]
    if {$rail_net eq "VDD"} {
        set rail [middle $frame(vdd_bottom) $frame(vdd_top)]
    } else {
        set rail [middle $frame(vss_bottom) $frame(vss_top)]
    }
    set h [expr {$rule(m3) / 2}]
    set pad [expr {$rule(via2) / 2 + 10}]
    foreach at [list $y $rail] {
        rect metal2 [expr {$x - $pad}] [expr {$at - $rule(via2) / 2}] \
            [expr {$x + $pad}] [expr {$at + $rule(via2) / 2}]
        via2_at $x $at
    }
    via1_at $x $rail
    rect metal3 [expr {$x - $h}] [expr {min($y, $rail) - $h}] \
        [expr {$x + $h}] [expr {max($y, $rail) + $h}]
}

# CELLS
proc plan_cell {name} {
    global cell plans ports hints
    array unset cell
    set cell(name) $name
    lassign [read_netlist $name] ports($name) devices cell(instances)
    lassign [make_columns $devices] cell(columns) edges

    set nets $ports($name)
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
    if {[info exists hints($name)]} {
        foreach hint $hints($name) {
            if {[lindex $hint 0] ni $nets} {
                fail "$name: floorplan names net [lindex $hint 0], which the schematic lacks"
            }
        }
    }
    set own {}
    foreach dev $devices {
        lappend own {*}[lrange $dev 3 5]
    }
    lassign [assign_slots $name $own $edges] cell(slots) cell(reach)
    set cell(slot_count) 0
    foreach index [dict values $cell(slots)] {
        set cell(slot_count) [expr {max($cell(slot_count), $index + 1)}]
    }
    place_devices
    set plans($name) [array get cell]
}

proc draw_cell {name} {
    global cell plans ports offsets extent
    array unset cell
    array set cell $plans($name)
    cellname create $name
    load $name
    draw_group

    set x $cell(group_width)
    set cell(children) [dict create]
    foreach item $cell(instances) {
        lassign $item inst child nets
        place_instance $child $inst $x 0
        set offsets($name,$inst) $x
        dict set cell(children) $inst $child
        incr x $extent($child)
    }
    set extent($name) $x

    # nets tied to a rail at this level
    foreach item $cell(instances) {
        lassign $item inst child nets
        foreach net $nets child_port $ports($child) {
            if {$net in {VDD VSS} && $child_port ne $net} {
                draw_tie $inst $child_port $net
            }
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
