# PHOTODIODE
# The diode is one square of ndiode, contacted by a ring of cuts along its
# edge under an li1 ring. PD leaves through an li1 tab on the right side,
# where its met1 and met2 stand clear of the diode.
set window(cut_inset) 24    ;# diode edge to a contact
set window(cut_pitch) 100   ;# largest contact pitch along the edge
set window(ring_li) 46
set window(tab) 60          ;# diode edge to the centre of the PD stack
set window(tab_li) 46
set window(tab_y) 1786      ;# PD stack above the diode bottom

proc photodiode_side {} {
    global size
    lassign $size(photodiode) width length
    if {abs($width - $length) > 1e-9} {
        fail "photodiode: the diode is drawn square, not $width by $length um"
    }
    return [expr {round($width * 200)}]
}

# Contact positions from a to b, evenly spaced, none further apart than pitch.
proc spaced {a b pitch} {
    set steps [expr {max(1, int(ceil(double($b - $a) / $pitch)))}]
    set result {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend result [expr {$a + round(double($b - $a) * $k / $steps)}]
    }
    return $result
}

proc draw_photodiode {} {
    global window rule ports extent
    set side [photodiode_side]
    cellname create photodiode
    load photodiode
    rect ndiode 0 0 $side $side

    # contact ring
    # The corners have no cut, since li1 must pass a cut by 0.08 um on two
    # opposite sides.
    set h [expr {$rule(licon) / 2}]
    set centre [expr {$window(cut_inset) + $h}]
    set far [expr {$side - $centre}]
    set first [expr {$centre + 2 * $rule(licon)}]
    foreach position [spaced $first [expr {$side - $first}] $window(cut_pitch)] {
        foreach {x y} [list $position $centre $position $far $centre $position $far $position] {
            rect ndiodec [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
    set li [expr {$window(ring_li) / 2}]
    set inner [expr {$centre + $li}]
    set outer [expr {$centre - $li}]
    rect locali $outer $outer [expr {$side - $outer}] $inner
    rect locali $outer [expr {$side - $inner}] [expr {$side - $outer}] [expr {$side - $outer}]
    rect locali $outer $outer $inner [expr {$side - $outer}]
    rect locali [expr {$side - $inner}] $outer [expr {$side - $outer}] [expr {$side - $outer}]

    # PD tab
    set x [expr {$side + $window(tab)}]
    set y $window(tab_y)
    set tab [expr {$window(tab_li) / 2}]
    rect locali [expr {$side - $inner}] [expr {$y - $tab}] [expr {$x + $h + $rule(li_licon)}] [expr {$y + $tab}]
    via_at viali $x $y $rule(mcon)
    set v [expr {$rule(via1) / 2}]
    set pad [expr {$rule(via_pad_x) / 2}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $v}] [expr {$x + $pad}] [expr {$y + $v}]
    via_at via1 $x $y $rule(via1)
    rect metal2 [expr {$x - $pad}] [expr {$y - $v}] [expr {$x + $pad}] [expr {$y + $v}]
    if {$x - $pad <= $side} {
        fail "photodiode: the PD stack reaches over the diode"
    }

    # The anode is the substrate, so VSS is named by a substrate label.
    set spot [list metal1 [expr {$x - $pad}] [expr {$y - $v}] [expr {$x - $v}] [expr {$y + $v}]]
    rect {*}$spot
    label PD c metal1
    port make 1
    set ports(photodiode,PD) $spot
    rect pwell $x 0 [expr {$x + $rule(li)}] $rule(li)
    label VSS c pwell
    port make 2
    set ports(photodiode) {PD VSS}
    set window(stack) [list $x $y]
    set extent(photodiode) [expr {$x + $pad}]
}
