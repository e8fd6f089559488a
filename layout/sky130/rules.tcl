# DESIGN RULES
# Internal units of 5 nm. Sizes in params.tcl are in um.
set rule(poly_space) 42
set rule(endcap) 26         ;# poly past diffusion
set rule(diff_past_gate) 50 ;# diffusion past a gate, poly.7
set rule(poly_diff) 15      ;# poly to unrelated diffusion
set rule(licon) 34
set rule(licon_gate) 11     ;# diffusion contact to gate
set rule(diff_licon) 8      ;# diffusion past a contact, across the row
set rule(diff_licon_end) 12 ;# diffusion past a contact, along the contact column
set rule(diff_space) 54
set rule(li) 34
set rule(li_space) 34
set rule(li_licon) 16       ;# li1 past a contact, along the column
set rule(mcon) 34
set rule(cut_pitch) 72      ;# mcon and its spacing, the widest cut pitch
set rule(pad_x) 58          ;# met1 over an mcon
set rule(pad_y) 46
set rule(via_pad_x) 64      ;# met1 past a via1 by 0.085 um along the row
set rule(m1_area) 74        ;# length of a lone met1 pad, for met1.6
set rule(landing) 84        ;# met1 of a port that takes a via stack from above
set rule(m1_space) 28
set rule(via1) 52
set rule(via2) 56
set rule(via2_pad) 74        ;# met2 and met3 around a via2, along the row
set rule(jog_inset) 60      ;# met3 jog of an exit row to the right edge
set rule(m2) 52             ;# met2 line, as tall as a via1
set rule(m2_space) 28
set rule(m3) 66
set rule(poly_pad_x) 54     ;# poly around a poly contact
set rule(poly_pad_y) 66
set rule(li_pad_y) 66       ;# li1 over a poly contact
set rule(pad_shift) 40      ;# furthest a gate pad moves off its gate without a bridge
set rule(pad_reach) 120     ;# furthest a gate pad moves off its gate
set rule(poly_bridge) 30    ;# poly from a gate to a distant pad
set rule(well_diff) 36      ;# nwell past pdiffusion or n tap
set rule(tap) 82            ;# tap width along the row
set rule(tap_height) 58

# Junctions are as wide as a contacted one even without a contact, so that a
# gate pad clears the poly of its neighbour.
set rule(junction) [expr {$rule(licon) / 2 + $rule(licon_gate)}]
set rule(chain_end) [expr {$rule(licon) / 2 + $rule(diff_licon_end)}]
set rule(edge_junction) 66  ;# first and last contact centre to the cell edge, for the well's enclosure
set rule(joint_cut) 40
set rule(widen) 26          ;# one step of a wider junction
set rule(joint_cross) 220
set rule(joint_tie) 100

# FRAME
# Every cell has the same rows, so that cells abut with rails, bands, wells
# and channel rows aligned. A device finger wider than its band fails the
# build. The channel has a fixed number of routing rows.
set frame(n_band) 168       ;# widest nfet finger
set frame(p_band) 197       ;# widest pfet finger
set frame(rows) 7
set frame(pitch) 84
set frame(rail) 62          ;# met1 rail height
set frame(rail_li) 46
set frame(n_top) 196        ;# top of the nfet band, from the cell bottom
set frame(row_gap) 55       ;# n band edge to the nearest row, for 0.19 um from a poly contact
set frame(p_row_gap) 64     ;# the same for the p band, where a poly contact keeps 0.235 um
set frame(tap_finger) 84    ;# widest finger beside a tap

proc setup_frame {} {
    global frame rule
    set frame(n_bottom) [expr {$frame(n_top) - $frame(n_band)}]
    set frame(row0) [expr {$frame(n_top) + $frame(row_gap)}]
    set frame(p_bottom) [expr {$frame(row0) + ($frame(rows) - 1) * $frame(pitch) + $frame(p_row_gap)}]
    set frame(p_top) [expr {$frame(p_bottom) + $frame(p_band)}]

    # The n taps stand above the narrow pfets, so only the wide fingers
    # reach into the strip under the VDD rail.
    set over_taps [expr {$frame(p_bottom) + $frame(tap_finger) + $rule(diff_space) + $rule(tap_height) + $rule(well_diff)}]
    set frame(height) [expr {max($frame(p_top) + $rule(well_diff), $over_taps)}]
    set frame(well_bottom) [expr {$frame(p_bottom) - $rule(well_diff)}]
    if {$frame(n_bottom) - $rule(endcap) < 0} {
        fail "the nfet band leaves no room for the gate ends"
    }
    if {$frame(n_top) - $frame(tap_finger) - $rule(diff_space) < $rule(tap_height)} {
        fail "the p taps do not clear the narrow nfets"
    }
}

proc row_y {index} {
    global frame
    if {$index < 0 || $index >= $frame(rows)} {
        fail "channel row $index is outside the frame"
    }
    return [expr {$frame(row0) + $index * $frame(pitch)}]
}

proc fail {message} {
    error "layout: $message"
}
