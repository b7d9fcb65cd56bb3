# ---------------------------------------------------------------------------
# rampsink.tcl : Magic procs that draw the cell rampsink
# ---------------------------------------------------------------------------

namespace eval rampsink {
    variable clear       0.5
    variable row_gap     0.3
    variable track_width 0.3
    variable track_pitch 0.5
    variable track_clear 0.45
    variable stub_width  0.26
    variable stub_apart  0.46
    variable strap_width 0.32
    variable casc_finger 10.0
    variable cap_finger  26.0
    variable via_rise    0.14
    variable pin_length  0.5
    variable pad_metal   0.115
    variable diff_edge   0.06
    variable jog_reach   0.12
    variable casc_spread 2.0
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

proc rampsink::mos_parameters {w l nf top bottom} {
    return [list w $w l $l nf $nf m 1 guard 0 topc $top botc $bottom \
                 viasrc 100 viadrn 100 viagate 100 full_metal 0]
}

# Contact centres of an n-channel device cell, measured from what the
# generator drew. Source and drain contacts alternate from the left, drain
# first.
proc rampsink::measure {cell nf} {
    load $cell
    select top cell
    set outline  [lmap value [box values] { string trimright $value um }]
    set contacts [draw::layer_box ndc]
    set gates    [draw::layer_box pc]
    set half_cut $draw::cut_half

    set first [expr {[lindex $contacts 0] + $half_cut}]
    set last  [expr {[lindex $contacts 2] - $half_cut}]
    set step  [expr {($last - $first) / $nf}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$first + $j * $step}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$first + ($k + 0.5) * $step}]
    }
    set bottom [lindex $contacts 1]
    set top    [lindex $contacts 3]
    return [dict create outline $outline columns $columns fingers $fingers \
                strip_bottom $bottom strip_top $top strip_middle [expr {($bottom + $top) / 2.0}] \
                gate_top [expr {[lindex $gates 3] - $half_cut}] \
                gate_bottom [expr {[lindex $gates 1] + $half_cut}] \
                gate_end [lindex $gates 2]]
}

# Fingers of equal width for a total width, no taller than room. Widths are
# whole multiples of 10 nm, so that the generator's half widths stay on the
# 5 nm grid.
proc rampsink::fingers_for {total room} {
    set count [expr {max(1, int(ceil($total / $room)))}]
    set width [expr {round($total / $count / 0.01) * 0.01}]
    return [list $count $width]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc rampsink::draw {cell ground unit rows cascode capacitor ports} {
    variable clear
    variable row_gap
    variable track_width
    variable track_pitch
    variable track_clear
    variable stub_width
    variable stub_apart
    variable strap_width
    variable casc_finger
    variable cap_finger
    variable via_rise
    variable pin_length
    variable pad_metal
    variable diff_edge
    variable jog_reach
    variable casc_spread
    set ring $draw::tap_width
    set pad  [expr {$draw::via_pad / 2.0}]
    units microns
    snap internal

    # unit cell
    set unit_cell  ${cell}_unit
    set unit_w     [expr {double([dict get $unit w])}]
    set unit_l     [expr {double([dict get $unit l])}]
    draw::device_cell $unit_cell sky130_fd_pr__[dict get $unit model] [mos_parameters $unit_w $unit_l 1 1 1]
    set shape      [measure $unit_cell 1]
    set half_len   [lindex [dict get $shape outline] 2]
    set half_wid   [lindex [dict get $shape outline] 3]
    set pad_centre [lindex [dict get $shape columns] 1]
    set gate_strip [dict get $shape gate_top]
    set jog_end    [expr {[dict get $shape gate_end] - $jog_reach}]

    # channel tracks, one for each drain net but the ground
    set nets {}
    foreach row $rows {
        foreach entry $row {
            set drain [lindex $entry 2]
            if {$drain ne $ground && [lsearch -exact $nets $drain] < 0} {
                lappend nets $drain
            }
        }
    }
    set sink [dict get $cascode source]
    if {[lsearch -exact $nets $sink] < 0} {
        error "no unit drives the cascode source $sink"
    }

    # heights of the array compartment, which set the cell's
    set columns       [llength [lindex $rows 0]]
    set channel       [expr {2.0 * $track_clear + ([llength $nets] - 1) * $track_pitch}]
    set row2_centre   [expr {$ring + $clear + $half_len}]
    set channel_floor [expr {$row2_centre + $half_len}]
    set channel_roof  [expr {$channel_floor + $channel}]
    set row1_centre   [expr {$channel_roof + $half_len}]
    set height        [expr {$row1_centre + $half_len + $clear + $ring}]
    set track_y [dict create]
    for {set i 0} {$i < [llength $nets]} {incr i} {
        dict set track_y [lindex $nets $i] [expr {$channel_roof - $track_clear - $i * $track_pitch}]
    }

    # capacitor: two rows of fingers about a tap stripe, gate rows outside.
    # A finger over 26 um would leave diffusion beyond the 15 um reach of
    # the taps (LU.2).
    set cap_model sky130_fd_pr__[dict get $capacitor model]
    set cap_l     [expr {double([dict get $capacitor l])}]
    set cap_total [expr {double([dict get $capacitor w]) * [llength [dict get $capacitor names]]}]
    set gate_rise [expr {[dict get $sky130::ruleset gate_to_polycont] + $via_rise + $pad + $clear}]
    set cap_room  [expr {min(($height - 3.0 * $ring - 2.0 * $clear) / 2.0 - $gate_rise, $cap_finger)}]
    lassign [fingers_for [expr {$cap_total / 2.0}] $cap_room] cap_nf cap_w
    set upper_cell ${cell}_capacitor_upper
    set lower_cell ${cell}_capacitor_lower
    draw::device_cell $upper_cell $cap_model [mos_parameters $cap_w $cap_l $cap_nf 1 0]
    draw::device_cell $lower_cell $cap_model [mos_parameters $cap_w $cap_l $cap_nf 0 1]
    set upper [measure $upper_cell $cap_nf]
    set lower [measure $lower_cell $cap_nf]
    puts "PLAN capacitor 2 x $cap_nf fingers of w $cap_w l $cap_l,\
          [format %.2f [expr {2 * $cap_nf * $cap_w}]] um of [format %.2f $cap_total] um"

    # cascode cell, fingers no taller than the room about the sink track.
    # The middle of a finger lies between half a track pitch and half the
    # spread above the sink track.
    set casc_l    [expr {double([dict get $cascode l])}]
    set sink_y    [dict get $track_y $sink]
    set casc_roof [expr {$height - $ring - $clear - $pad - $via_rise - [dict get $sky130::ruleset gate_to_polycont]}]
    set casc_room [expr {2.0 * min($casc_roof - $sink_y - $casc_spread / 2.0,
                                   $sink_y + $track_pitch / 2.0 - $ring - $clear - $diff_edge) - $row_gap}]
    lassign [fingers_for [expr {double([dict get $cascode w])}] [expr {min($casc_finger, $casc_room)}]] casc_nf casc_w
    if {$casc_w < $track_pitch + 2.0 * $pad} {
        error "a cascode finger of $casc_w um has no room for its two vias"
    }
    set casc_cell ${cell}_cascode
    draw::device_cell $casc_cell sky130_fd_pr__[dict get $cascode model] [mos_parameters $casc_w $casc_l $casc_nf 1 0]
    set casc [measure $casc_cell $casc_nf]
    puts "PLAN cascode $casc_nf fingers of w $casc_w l $casc_l"

    # x: ring, capacitor, divider, array, divider, cascode, ring
    set cap_outline  [dict get $upper outline]
    set cap_x        [expr {$ring + $clear - [lindex $cap_outline 0]}]
    set divider1     [expr {$cap_x + [lindex $cap_outline 2] + $clear + $ring / 2.0}]
    set array_left   [expr {$divider1 + $ring / 2.0 + $clear}]
    set pitch        [expr {2.0 * $half_wid + $row_gap}]
    set array_right  [expr {$array_left + $columns * $pitch - $row_gap}]
    set divider2     [expr {$array_right + $clear + $ring / 2.0}]
    set casc_outline [dict get $casc outline]
    set casc_x       [expr {$divider2 + $ring / 2.0 + $clear - [lindex $casc_outline 0]}]
    set width        [expr {$casc_x + [lindex $casc_outline 2] + $clear + $ring}]

    # y of the capacitor rows, their gate straps and the tap stripe between
    set upper_strap [expr {$height - $ring - $clear - $pad}]
    set lower_strap [expr {$ring + $clear + $pad}]
    set upper_y     [expr {$upper_strap - $via_rise - [dict get $upper gate_top]}]
    set lower_y     [expr {$lower_strap + $via_rise - [dict get $lower gate_bottom]}]
    set upper_floor [expr {$upper_y + [dict get $upper strip_bottom] - $diff_edge}]
    set lower_roof  [expr {$lower_y + [dict get $lower strip_top] + $diff_edge}]
    set cap_tap     [expr {($upper_floor + $lower_roof) / 2.0}]
    if {$upper_floor - $lower_roof < $ring + 2.0 * $clear - 0.001} {
        error "the capacitor rows do not fit in the compartment"
    }

    # y of the cascode: sources on the sink track, drains on a bar above it
    set casc_rise [expr {max($track_pitch, min($casc_w / 2.0, $casc_spread))}]
    set casc_y    [expr {$sink_y + $casc_rise / 2.0 - [dict get $casc strip_middle]}]
    set iramp_y   [expr {$sink_y + $casc_rise}]
    set casc_gate [expr {$casc_y + [dict get $casc gate_top]}]
    set vcasc_y   [expr {$casc_gate + $via_rise}]
    if {$casc_y + [lindex $casc_outline 1] < $ring + $clear || $vcasc_y + $pad > $height - $ring - $clear} {
        error "the cascode does not fit beside the channel"
    }

    # ---------------------------------------------------------------------------
    # Placement
    # ---------------------------------------------------------------------------

    draw::edit_cell $cell
    draw::place $upper_cell XCAP_UPPER $cap_x $upper_y 0
    draw::place $lower_cell XCAP_LOWER $cap_x $lower_y 0
    draw::place $casc_cell [dict get $cascode name] $casc_x $casc_y 0

    # array, turned so that the drains of both rows face the channel
    set centres   [list $row1_centre $row2_centre]
    set turns     {270 90}
    set gate_vias {{} {}}
    set track_vias [dict create]
    for {set r 0} {$r < 2} {incr r} {
        set cy   [lindex $centres $r]
        set side [expr {$r == 0 ? -1 : 1}]
        for {set c 0} {$c < $columns} {incr c} {
            lassign [lindex $rows $r $c] name role drain gate
            set cx [expr {$array_left + $half_wid + $c * $pitch}]
            draw::place $unit_cell $name $cx $cy [lindex $turns $r]
            set drain_y  [expr {$cy + $side * $pad_centre}]
            set source_y [expr {$cy - $side * $pad_centre}]

            # source to the ring
            set ring_y [expr {$side < 0 ? $height - $ring / 2.0 : $ring / 2.0}]
            draw::rect metal1 [expr {$cx - $unit_w / 2.0}] $source_y [expr {$cx + $unit_w / 2.0}] $ring_y

            # dummy: drain, gate and source joined on the outer gate strip
            if {$drain eq $ground && $gate eq $ground} {
                set outer [expr {$c == 0 ? -1 : 1}]
                foreach end [list $drain_y $source_y] {
                    set toward [expr {$end > $cy ? 1 : -1}]
                    draw::rect metal1 $cx [expr {$end + $toward * $pad_metal}] \
                        [expr {$cx + $outer * ($gate_strip + $pad_metal)}] [expr {$cy + $toward * $jog_end}]
                }
                continue
            }
            if {$gate eq $ground || $drain eq $ground} {
                error "unit $name has only some terminals on $ground"
            }

            # diode: drain to the right gate strip
            if {$drain eq $gate} {
                draw::rect metal1 $cx [expr {$drain_y + $side * $pad_metal}] \
                    [expr {$cx + $gate_strip + $pad_metal}] [expr {$cy + $side * $jog_end}]
            }

            # drain stub into the channel, left of centre in the upper row and
            # right of it in the lower row, so that the two never meet
            set y [dict get $track_y $drain]
            set stub_x [expr {$cx + $side * max(($unit_w - $stub_width) / 2.0, $stub_apart / 2.0)}]
            draw::vwire metal1 $stub_x $drain_y [expr {$y + $side * $pad}] $stub_width
            draw::via1 $stub_x $y
            dict lappend track_vias $drain $stub_x

            # both gate strips to the row strap
            foreach strip [list [expr {$cx - $gate_strip}] [expr {$cx + $gate_strip}]] {
                draw::via1 $strip $cy
                lset gate_vias $r [concat [lindex $gate_vias $r] $strip]
            }
        }
    }

    # ---------------------------------------------------------------------------
    # Routing
    # ---------------------------------------------------------------------------

    # row gate straps, run on over the dummies to the capacitor straps
    set straps [list $upper_strap $lower_strap]
    for {set r 0} {$r < 2} {incr r} {
        set xs [lsort -real [lindex $gate_vias $r]]
        set y  [lindex $centres $r]
        draw::hwire metal2 [expr {$divider1 - $pad}] [expr {[lindex $xs end] + $pad}] $y $strap_width
        draw::vwire metal2 $divider1 $y [lindex $straps $r] $strap_width
    }

    # capacitor rows: gate rows to the straps, sources and drains to the tap stripe
    foreach row [list $upper $lower] y [list $upper_y $lower_y] strap $straps key {gate_top gate_bottom} {
        set fingers [lmap x [dict get $row fingers] { expr {$cap_x + $x} }]
        foreach x $fingers {
            draw::gate_via $x [expr {$y + [dict get $row $key]}] $strap
        }
        draw::hwire metal2 [expr {[lindex $fingers 0] - $pad}] [expr {$divider1 + $pad}] $strap $strap_width
        foreach x [dict get $row columns] {
            draw::vwire metal1 [expr {$cap_x + $x}] [expr {$y + [dict get $row strip_middle]}] $cap_tap [expr {2.0 * $pad_metal}]
        }
    }

    # cascode: sources on the sink track, drains on iramp, gates on vcasc
    set casc_columns [lmap x [dict get $casc columns] { expr {$casc_x + $x} }]
    set sink_end 0
    set drains {}
    for {set j 0} {$j < [llength $casc_columns]} {incr j} {
        set x [lindex $casc_columns $j]
        if {$j % 2} {
            draw::via1 $x $sink_y
            set sink_end [expr {max($sink_end, $x + $pad)}]
        } else {
            draw::via1 $x $iramp_y
            lappend drains $x
        }
    }
    set casc_fingers [lmap x [dict get $casc fingers] { expr {$casc_x + $x} }]
    foreach x $casc_fingers {
        draw::gate_via $x $casc_gate $vcasc_y
    }
    draw::hwire metal2 [expr {[lindex $drains 0] - $pad}] $width $iramp_y $track_width
    draw::hwire metal2 [expr {[lindex $casc_fingers 0] - $pad}] $width $vcasc_y $track_width

    # channel tracks: the sink ends at the cascode, the others leave on the left
    foreach net $nets {
        set xs [lsort -real [dict get $track_vias $net]]
        if {$net eq $sink} {
            draw::hwire metal2 [expr {[lindex $xs 0] - $pad}] $sink_end [dict get $track_y $net] $track_width
        } else {
            draw::hwire metal2 0 [expr {[lindex $xs end] + $pad}] [dict get $track_y $net] $track_width
        }
    }

    # p-tap ring around the three compartments, with a stripe between the
    # capacitor rows and one under the channel. The channel stripe has no
    # metal, because the drain stubs cross it on metal1.
    set half_ring [expr {$ring / 2.0}]
    draw::tap_ring 0 0 $width $height [list $divider1 $divider2]
    draw::tap_stripe 0 [expr {$cap_tap - $half_ring}] [expr {$divider1 + $half_ring}] [expr {$cap_tap + $half_ring}] \
        $draw::tap_cross
    set channel_tap [expr {($channel_floor + $channel_roof) / 2.0}]
    draw::tap_stripe [expr {$divider1 - $half_ring}] [expr {$channel_tap - $half_ring}] \
        [expr {$divider2 + $half_ring}] [expr {$channel_tap + $half_ring}] $draw::tap_cross 0

    # ---------------------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------------------

    set half_track [expr {$track_width / 2.0}]
    set places [dict create]
    foreach net $nets {
        if {$net ne $sink} {
            set y [dict get $track_y $net]
            dict set places $net [list metal2 0 [expr {$y - $half_track}] $pin_length [expr {$y + $half_track}]]
        }
    }
    foreach {net y} [list [dict get $cascode drain] $iramp_y [dict get $cascode gate] $vcasc_y] {
        dict set places $net [list metal2 [expr {$width - $pin_length}] [expr {$y - $half_track}] $width [expr {$y + $half_track}]]
    }
    dict set places $ground [list metal1 $ring 0 [expr {$ring + $pin_length}] $ring]
    set index 0
    foreach port $ports {
        if {![dict exists $places $port]} {
            error "port $port has no place in the layout"
        }
        draw::pin $port {*}[dict get $places $port] [incr index]
    }

    puts "OUTLINE [format %.3f $width] x [format %.3f $height] um"
    return [list $width $height]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

proc rampsink::write {cell} {
    foreach part {unit cascode capacitor_upper capacitor_lower} {
        load ${cell}_$part
        save ${cell}_$part
    }
    load $cell
    save $cell
    gds write $cell
}
