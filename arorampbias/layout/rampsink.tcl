# ---------------------------------------------------------------------------
# rampsink.tcl : Magic procs that draw the cell rampsink
# ---------------------------------------------------------------------------

namespace eval rampsink {
    # Rules as Magic's sky130A tech file names them
    variable row_gap      0.3    ;# um, chosen gap between units in a row, over poly.2 0.21
    variable pair_gap     0.3    ;# um, chosen gap across a shared gate bar, over poly.2 0.21
    variable track_width  0.3    ;# um, chosen width of a track, riser or lane, over met1.1 and met2.1 0.14
    variable track_pitch  0.5    ;# um, via pad 0.32 and 0.18 beside it, over met2.2 0.14
    variable track_clear  0.45   ;# um, chosen; via pad half 0.16 and 0.29 to the rows' metal1, over met1.2 0.14
    variable stub_width   0.26   ;# um, chosen width of a drain stub, that of a via1 contact
    variable stub_apart   0.46   ;# um, two via pads 0.32 and 0.14 between them (met1.2)
    variable strap_width  0.32   ;# um, chosen width of a row's gate strap, that of a via pad
    variable spine_width  0.32   ;# um, chosen width of a spine, that of a via pad
    variable metal_space  0.14   ;# um, metal1 and metal2 spacing (met1.2, met2.2)
    variable wide_space   0.28   ;# um, spacing to metal over 3 um wide (met1.3b, met2.3b)
    variable bar_reach    0.1    ;# um, chosen reach of an output gate bar past its cell outline
    variable plate_reach  1.5    ;# um, chosen reach of the shield plate past the gate line's track
    variable casc_finger  10.0   ;# um, chosen widest finger of a cascode
    variable cap_finger   26.0   ;# um, widest capacitor finger whose diffusion taps reach, 15 um (LU.2)
    variable via_rise     0.14   ;# um, chosen rise of vcasc vias over gate contacts; short L needs 0.05 (met1.2)
    variable pin_length   0.5    ;# um, chosen length of a pin label along its riser
    variable pad_metal    0.115  ;# um, half a generator's metal1 column: half an mcon 0.17, 0.03 beyond (mcon.1, met1.4)
    variable diff_edge    0.06   ;# um, diffusion beyond a contact row's end (licon.5c)
    variable jog_reach    0.12   ;# um, chosen setback of a unit's gate jog from its gate contact's end
    variable casc_spread  2.0    ;# um, chosen greatest rise of the ramp cascode's drains above its sources
    variable finger_slack 0.3    ;# um, chosen slack taken off the room for a ramp cascode finger
    variable tap_reach    14.5   ;# um, the 15 um of LU.2 from a tap to diffusion, less a 0.5 margin
    variable rows_more    2      ;# capacitor rows tried above those that the array's height holds
    variable other_width  30.0   ;# um, rough width of the cascodes, spines and ring, for the area estimate

    # Widths of draw.tcl, which is sourced first, and their halves
    variable clear        $draw::clear
    variable ring         $draw::tap_width
    variable half_ring    [expr {$draw::tap_width / 2.0}]
    variable pad          [expr {$draw::via_pad / 2.0}]
    variable half_spine   [expr {$spine_width / 2.0}]
    variable half_track   [expr {$track_width / 2.0}]

    # The drawing under way, which the steps of draw share
    variable cell
}

# Name of the array unit cell of width w. The unit of the driver's own width
# keeps the plain name, which the layout checks look for.
proc rampsink::unit_name {cell w l common} {
    if {$w == $common} {
        return ${cell}_unit
    }
    set size [string map {. p} w[format %g $w]_l[format %g $l]]
    return ${cell}_unit_$size
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

# The cell from the driver's sizes, array order and names. The steps below
# share the values of the drawing in the namespace array cell.
proc rampsink::draw {name ground unit rows cascode outputs capacitors ports} {
    variable cell
    unset -nocomplain cell
    array set cell [list name $name ground $ground unit $unit rows $rows cascode $cascode \
                        outputs $outputs capacitors $capacitors ports $ports]
    units microns
    snap internal

    # Sizes and device cells. Every device cell is drawn and measured before
    # the cell opens for editing, since measuring loads each one.
    unit_cells
    nets
    channel
    capacitor_probe
    cell_height
    output_cascodes
    ramp_cascode
    capacitor_cells
    widths
    cascode_levels

    # placement, wiring, taps and ports
    draw::edit_cell $name
    place_cascode
    place_array
    place_capacitors

    route_gates
    route_cascode
    route_outputs
    route_spines
    taps
    pins

    puts "OUTLINE [format %.3f $cell(width)] x [format %.3f $cell(height)] um"
    return [list $cell(width) $cell(height)]
}

# ---------------------------------------------------------------------------
# Unit cells
# ---------------------------------------------------------------------------

# One unit cell for each width in the rows. The widest sets the array
# pitch, and every unit is centred on its slot.
proc rampsink::unit_cells {} {
    variable cell
    variable jog_reach
    set common_w   [expr {double([dict get $cell(unit) w])}]
    set unit_l     [expr {double([dict get $cell(unit) l])}]
    set unit_cells [dict create]
    set half_len   0.0
    set half_wid   0.0
    foreach row $cell(rows) {
        foreach entry $row {
            lassign $entry name - - - w
            if {![string is double -strict $w] || $w <= 0} {
                error "unit $name has no width in its row entry"
            }
            set w [expr {double($w)}]
            if {[dict exists $unit_cells $w]} {
                continue
            }
            set unit_cell  [unit_name $cell(name) $w $unit_l $common_w]
            draw::device_cell $unit_cell [dict get $cell(unit) model] [draw::mos_parameters $w $unit_l 1 1 1]
            set shape      [draw::measure $unit_cell 1]
            set outline    [dict get $shape outline]
            set half_len   [expr {max($half_len, [lindex $outline 2])}]
            set half_wid   [expr {max($half_wid, [lindex $outline 3])}]
            set pad_centre [lindex [dict get $shape columns] 1]
            set gate_strip [dict get $shape gate_top]
            set jog_end    [expr {[dict get $shape gate_end] - $jog_reach}]
            dict set unit_cells $w [list $unit_cell $pad_centre $gate_strip $jog_end]
        }
    }
    array set cell [list unit_l $unit_l unit_cells $unit_cells half_len $half_len half_wid $half_wid]
}

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

proc rampsink::nets {} {
    variable cell
    set ground  $cell(ground)
    set cascode $cell(cascode)
    set outputs $cell(outputs)

    # drain nets of the array and the gate line
    set drain_nets {}
    set line ""
    foreach row $cell(rows) {
        foreach entry $row {
            lassign $entry - - drain gate
            if {$drain ne $ground} {
                lappend drain_nets $drain
            }
            if {$gate ne $ground} {
                set line $gate
            }
        }
    }
    set drain_nets [lsort -unique $drain_nets]

    # Channel tracks, top to bottom: the source nets of the upper tier of
    # output cascodes, the gate line, the source net of the reference
    # cascode, those of the lower tier, and the source net of the ramp
    # cascode, the sink
    set sink         [dict get $cascode source]
    set reference    [dict get $outputs reference]
    set branches     [dict get $outputs devices]
    set count        [llength $branches]
    set upper        [expr {($count + 1) / 2}]
    set lower        [expr {$count - $upper}]
    set branch_nets  [lmap branch $branches { lindex $branch 2 }]
    lassign $reference - reference_drain reference_source
    set sources [list {*}[lrange $branch_nets 0 $upper-1] $reference_source \
                     {*}[lrange $branch_nets $upper end] $sink]
    if {[lsort $sources] ne $drain_nets || [llength $sources] != [llength $drain_nets]} {
        error "the array drains [join $drain_nets {, }] must be the cascode sources"
    }
    if {$reference_drain ne $line} {
        error "the reference cascode must drive the gate line $line, not $reference_drain"
    }
    set nets [linsert $sources $upper $line]

    # Each row's gate strap reaches the line through its reference units
    foreach row $cell(rows) {
        if {![llength [lsearch -all -index 2 $row $reference_source]]} {
            error "an array row holds no reference unit to join its gate strap to the line"
        }
    }

    # capacitor groups by the line that each holds
    set lines [dict create $line gate [dict get $cascode gate] ramp [dict get $outputs gate] output]
    if {[dict size $lines] != 3} {
        error "the gate line and the two cascode lines must be three nets"
    }
    set groups [dict create]
    foreach group $cell(capacitors) {
        set net [dict get $group gate]
        if {![dict exists $lines $net] || [dict exists $groups [dict get $lines $net]]} {
            error "no single capacitor compartment for the line $net"
        }
        dict set groups [dict get $lines $net] $group
    }
    if {[dict size $groups] != 3} {
        error "each of the three lines needs its capacitor"
    }
    array set cell [list line $line sink $sink branches $branches count $count upper $upper lower $lower \
                        branch_nets $branch_nets reference $reference reference_source $reference_source \
                        nets $nets groups $groups]
}

# ---------------------------------------------------------------------------
# Heights
# ---------------------------------------------------------------------------

# Array compartment, which sets the least height: two rows about the
# channel of tracks
proc rampsink::channel {} {
    variable cell
    variable clear
    variable ring
    variable track_clear
    variable track_pitch
    set nets          $cell(nets)
    set half_len      $cell(half_len)
    set columns       [llength [lindex $cell(rows) 0]]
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
    array set cell [list columns $columns channel_floor $channel_floor channel_roof $channel_roof \
                        row1_centre $row1_centre row2_centre $row2_centre height $height floor $ring \
                        track_y $track_y line_y [dict get $track_y $cell(line)] \
                        sink_y [dict get $track_y $cell(sink)]]
}

# Capacitor rows, each finger at the schematic's own width, measured on a
# probe cell of one finger
proc rampsink::capacitor_probe {} {
    variable cell
    variable cap_finger
    variable track_clear
    variable wide_space
    set gate_group [dict get $cell(groups) gate]
    set cap_model  [dict get $gate_group model]
    set cap_w      [expr {double([dict get $gate_group w])}]
    set cap_l      [expr {double([dict get $gate_group l])}]
    foreach kind {ramp output} {
        set group [dict get $cell(groups) $kind]
        if {[dict get $group w] != $cap_w || [dict get $group l] != $cap_l
                || [dict get $group model] ne $cap_model} {
            error "the three capacitors must have fingers of one model and size"
        }
    }
    if {$cap_w > $cap_finger} {
        error "a capacitor finger of $cap_w um is over the $cap_finger um that the taps reach (LU.2)"
    }
    draw::device_cell $cell(name)_probe $cap_model [draw::mos_parameters $cap_w $cap_l 1 1 0]
    set probe     [draw::measure $cell(name)_probe 1]
    set cap_shape [draw::heights $probe]
    set cap_depth [expr {[dict get $cap_shape top] - [dict get $cap_shape gate_metal_bottom] + $wide_space}]

    # The gate line's track crosses the output line's capacitor on its way
    # to its own, over a plate
    set plate [list [expr {$cell(line_y) - $track_clear}] [expr {$cell(line_y) + $track_clear}]]
    array set cell [list cap_model $cap_model cap_w $cap_w cap_l $cap_l probe $probe cap_shape $cap_shape \
                        cap_high [dict get $cap_shape height] cap_depth $cap_depth plate $plate]
}

# Cell height: the array's, or more where one or two more capacitor rows
# save more width than the height costs. The upper units must stay within
# reach of the channel stripe or the ring (LU.2).
proc rampsink::cell_height {} {
    variable cell
    variable ring
    variable row_gap
    variable pair_gap
    variable plate_reach
    variable wide_space
    variable tap_reach
    variable rows_more
    variable other_width
    set height    $cell(height)
    set floor     $cell(floor)
    set plate     $cell(plate)
    set cap_high  $cell(cap_high)
    set cap_depth $cell(cap_depth)
    set columns   [dict get $cell(probe) columns]

    # rows that the array's height holds
    set step     [expr {[lindex $columns 1] - [lindex $columns 0]}]
    set single   [draw::span $cell(probe)]
    set totals   [lmap group [dict values $cell(groups)] { llength [dict get $group names] }]
    set other    [expr {$cell(columns) * (2.0 * $cell(half_wid) + $row_gap) + $other_width}]
    set highest  [expr {($cell(channel_floor) + $cell(channel_roof) + $ring) / 2.0 + 2.0 * $tap_reach + $ring}]
    set cap_rows [draw::rows_under [expr {$height - $ring}] $cap_high $pair_gap $cap_depth $floor $plate]
    set least    [expr {$cap_rows ? [draw::area $height $cap_rows $totals $single $step $other] : 1e12}]
    set first    $cap_rows

    # more rows under a higher roof
    for {set more 1} {$more <= $rows_more && $highest > $height} {incr more} {
        set stacked [expr {$first + $more}]
        set roof    [draw::roof_for $stacked $cap_high $pair_gap $cap_depth $floor $plate \
                         [expr {$height - $ring}] [expr {$highest - $ring}]]
        if {$roof ne ""} {
            set taller [expr {$roof + $ring}]
            set area   [draw::area $taller $stacked $totals $single $step $other]
            if {$area < $least} {
                set least    $area
                set height   $taller
                set cap_rows $stacked
            }
        }
    }
    if {!$cap_rows} {
        error "no capacitor finger of $cell(cap_w) um fits the height of [format %.2f $height] um"
    }
    set roof      [expr {$height - $ring}]
    set cap_stack [draw::stack $cap_rows $cap_high $pair_gap $cap_depth $floor $roof $plate]
    set cap_slots [draw::stack_rows $cap_stack $cell(cap_shape) $pair_gap $floor $roof]
    set plate     [draw::widen $cap_stack $cap_high $pair_gap $cap_depth $plate $plate_reach $floor $roof $wide_space]
    array set cell [list height $height roof $roof cap_rows $cap_rows cap_stack $cap_stack \
                        cap_slots $cap_slots plate $plate]
}

# Output cascodes in two tiers about the channel, gates toward it on the
# output line, drains against the ring and out through it. The reference
# cascode, of their size, ends the lower tier. The line must run a via's
# width clear of the tracks; the fingers take the room left. An even
# finger count puts sources on both ends, so that the drains of
# neighbours face source metal rather than each other.
proc rampsink::output_cascodes {} {
    variable cell
    variable clear
    variable pad
    variable metal_space
    variable bar_reach
    variable track_pitch
    variable casc_finger
    set outputs   $cell(outputs)
    set cap_shape $cell(cap_shape)
    set cap_w     $cell(cap_w)
    set roof      $cell(roof)
    set floor     $cell(floor)
    set track_y   $cell(track_y)

    # room for the fingers
    set out_w     [expr {double([dict get $outputs w])}]
    set out_l     [expr {double([dict get $outputs l])}]
    set up_line   [expr {[dict get $track_y [lindex $cell(nets) 0]] + 2.0 * $pad + $metal_space}]
    set down_line [expr {[dict get $track_y [lindex $cell(nets) end-1]] - 2.0 * $pad - $metal_space}]
    set margin    [expr {[dict get $cap_shape top] - $cap_w / 2.0}]
    set lip       [expr {[dict get $cap_shape top] - [dict get $cap_shape gate_metal_bottom]}]
    set beyond    [expr {($bar_reach - $lip) / 2.0 + 2.0 * $margin}]
    set out_room  [expr {min($roof - $clear - $up_line, $down_line - $floor - $clear) - $beyond}]
    set strip     [expr {[dict get $cap_shape strip_top] - [dict get $cap_shape strip_bottom]}]
    set out_least [expr {$track_pitch + 2.0 * $pad + $cap_w - $strip}]
    if {$out_room < $out_least || $out_w < $out_least} {
        error "output cascodes of $out_w um have no room for fingers of [format %.2f $out_least] um or more"
    }

    # fingers, an even count where they stay wide enough
    lassign [draw::fingers_for $out_w [expr {min($casc_finger, $out_room)}]] out_nf out_fw
    if {$out_nf % 2 && $out_w / ($out_nf + 1) >= $out_least} {
        incr out_nf
        set out_fw [expr {round($out_w / $out_nf / $draw::size_step) * $draw::size_step}]
    }
    if {$out_fw < $out_least} {
        error "output cascodes of $out_w um split into fingers of $out_fw um,\
               under the [format %.2f $out_least] um of two vias"
    }
    set out_cell $cell(name)_output_cascode
    draw::device_cell $out_cell [dict get $outputs model] [draw::mos_parameters $out_fw $out_l $out_nf 1 0]
    set out      [draw::measure $out_cell $out_nf]

    # the two tiers: output line, cell origin and flip
    set out_top  [lindex [dict get $out outline] 3]
    set offset   [expr {($out_top + $bar_reach + [dict get $out gate_metal_bottom]) / 2.0}]
    set up       [expr {$roof - $clear - $out_top}]
    set down     [expr {$floor + $clear + $out_top}]
    set tiers    [list [list [expr {$up - $offset}] $up v] [list [expr {$down + $offset}] $down 0]]
    if {$up - $offset < $up_line - 0.001 || $down + $offset > $down_line + 0.001} {
        error "the output lines come too close to the channel tracks"
    }
    puts "PLAN output cascodes $cell(count) x $out_nf fingers of w $out_fw l $out_l"
    puts "PLAN reference cascode $out_nf fingers of w $out_fw l $out_l"
    array set cell [list out_cell $out_cell out $out out_top $out_top tiers $tiers]
}

# Ramp cascode, fingers no taller than the room about the sink track. The
# middle of a finger lies between half a track pitch and half the spread
# above the sink track.
proc rampsink::ramp_cascode {} {
    variable cell
    variable clear
    variable ring
    variable pad
    variable via_rise
    variable casc_spread
    variable track_pitch
    variable diff_edge
    variable finger_slack
    variable casc_finger
    set cascode   $cell(cascode)
    set sink_y    $cell(sink_y)
    set casc_l    [expr {double([dict get $cascode l])}]
    set casc_roof [expr {$cell(height) - $ring - $clear - $pad - $via_rise
                         - [dict get $sky130::ruleset gate_to_polycont]}]
    set casc_room [expr {2.0 * min($casc_roof - $sink_y - $casc_spread / 2.0,
                                   $sink_y + $track_pitch / 2.0 - $ring - $clear - $diff_edge) - $finger_slack}]
    lassign [draw::fingers_for [expr {double([dict get $cascode w])}] [expr {min($casc_finger, $casc_room)}]] \
        casc_nf casc_w
    if {$casc_w < $track_pitch + 2.0 * $pad} {
        error "a cascode finger of $casc_w um has no room for its two vias"
    }
    set casc_cell $cell(name)_cascode
    draw::device_cell $casc_cell [dict get $cascode model] [draw::mos_parameters $casc_w $casc_l $casc_nf 1 0]
    set casc [draw::measure $casc_cell $casc_nf]
    puts "PLAN cascode $casc_nf fingers of w $casc_w l $casc_l"
    array set cell [list casc_cell $casc_cell casc $casc casc_w $casc_w]
}

# Capacitor cells: full rows and one shorter row, shared by the groups
proc rampsink::capacitor_cells {} {
    variable cell
    set cap_w      $cell(cap_w)
    set cap_l      $cell(cap_l)
    set cap_plan   [dict create]
    set cap_shapes [dict create]
    foreach kind {gate output ramp} {
        set group  [dict get $cell(groups) $kind]
        set total  [llength [dict get $group names]]
        set across [expr {int(ceil(double($total) / $cell(cap_rows)))}]
        set used   [expr {int(ceil(double($total) / $across))}]
        set counts [lrepeat [expr {$used - 1}] $across]
        lappend counts [expr {$total - ($used - 1) * $across}]
        foreach nf [lsort -unique -integer $counts] {
            if {![dict exists $cap_shapes $nf]} {
                set name $cell(name)_capacitor_$nf
                draw::device_cell $name $cell(cap_model) [draw::mos_parameters $cap_w $cap_l $nf 1 0]
                dict set cap_shapes $nf [draw::measure $name $nf]
                if {[llength [dict get $cap_shapes $nf join]]} {
                    error "capacitor rows of l $cap_l um get gate contacts below the strip as well,\
                           where their sources and drains run to the tap; give a longer cap_l"
                }
            }
        }
        dict set cap_plan $kind [dict create counts $counts span [draw::span [dict get $cap_shapes $across]] \
                                     net [dict get $group gate]]
        puts "PLAN capacitor [dict get $group gate] $total fingers of w $cap_w l $cap_l\
              in rows of [join $counts { }]"
    }
    array set cell [list cap_plan $cap_plan cap_shapes $cap_shapes]
}

# ---------------------------------------------------------------------------
# Widths
# ---------------------------------------------------------------------------

# Compartments from left to right, with a tap divider between each two
proc rampsink::widths {} {
    variable cell
    variable clear
    variable ring
    variable half_ring
    variable pad
    variable half_spine
    variable half_track
    variable row_gap
    set cap_plan $cell(cap_plan)
    set out      $cell(out)

    # gate line capacitor, spine on its right
    set compartments [dict create]
    set x        [expr {$ring + $clear}]
    set right    [expr {$x + [dict get [dict get $cap_plan gate] span]}]
    set spine    [expr {$right + $clear + $half_spine}]
    dict set compartments gate [dict create left $x right $right spine $spine]
    set divider1 [expr {$spine + $half_spine + $clear + $half_ring}]

    # output line capacitor, spine on its right
    set x        [expr {$divider1 + $half_ring + $clear}]
    set right    [expr {$x + [dict get [dict get $cap_plan output] span]}]
    set spine    [expr {$right + $clear + $half_spine}]
    dict set compartments output [dict create left $x right $right spine $spine]
    set divider2 [expr {$spine + $half_spine + $clear + $half_ring}]

    # Output cascodes, each with its source lane on its right. The
    # reference cascode after the lower tier has its drain lane on its left.
    set out_span  [draw::span $out]
    set out_pitch [expr {$out_span + 2.0 * $clear + 2.0 * $pad}]
    set out_left  [expr {$divider2 + $half_ring + $clear}]
    set ref_lane  [expr {$out_left + $cell(lower) * $out_pitch + $pad}]
    set ref_left  [expr {$ref_lane + $pad + $clear}]
    set out_right [expr {max($out_left + $cell(upper) * $out_pitch, $ref_left + $out_pitch)}]
    set divider3  [expr {$out_right + $half_ring}]

    # array
    set array_left  [expr {$divider3 + $half_ring + $clear}]
    set pitch       [expr {2.0 * $cell(half_wid) + $row_gap}]
    set array_right [expr {$array_left + $cell(columns) * $pitch - $row_gap}]
    set divider4    [expr {$array_right + $clear + $half_ring}]
    puts "PLAN array 2 rows of $cell(columns) units at a pitch of [format %.3f $pitch] um"
    dict for {w entry} $cell(unit_cells) {
        puts "PLAN unit [lindex $entry 0] w $w l $cell(unit_l)"
    }

    # ramp cascode, with the iramp riser on its left
    set casc_outline [dict get $cell(casc) outline]
    set iramp_x      [expr {$divider4 + $half_ring + $clear + $half_track}]
    set casc_x       [expr {$iramp_x + $pad + $clear - [lindex $casc_outline 0]}]
    set divider5     [expr {$casc_x + [lindex $casc_outline 2] + $clear + $half_ring}]

    # ramp line capacitor, spine on its left
    set spine [expr {$divider5 + $half_ring + $clear + $half_spine}]
    set x     [expr {$spine + $half_spine + $clear}]
    set right [expr {$x + [dict get [dict get $cap_plan ramp] span]}]
    dict set compartments ramp [dict create left $x right $right spine $spine]
    set width [expr {$right + $clear + $ring}]

    array set cell [list compartments $compartments out_span $out_span out_pitch $out_pitch \
                        out_left $out_left ref_lane $ref_lane ref_left $ref_left array_left $array_left \
                        pitch $pitch iramp_x $iramp_x casc_x $casc_x width $width \
                        dividers [list $divider1 $divider2 $divider3 $divider4 $divider5]]
}

# y of the ramp cascode: sources on the sink track, drains on a bar above
proc rampsink::cascode_levels {} {
    variable cell
    variable clear
    variable ring
    variable pad
    variable via_rise
    variable track_pitch
    variable casc_spread
    set casc      $cell(casc)
    set sink_y    $cell(sink_y)
    set casc_rise [expr {max($track_pitch, min($cell(casc_w) / 2.0, $casc_spread))}]
    set casc_y    [expr {$sink_y + $casc_rise / 2.0 - [dict get $casc strip_middle]}]
    set iramp_y   [expr {$sink_y + $casc_rise}]
    set casc_gate [expr {$casc_y + [dict get $casc gate_top]}]
    set vcasc_y   [expr {$casc_gate + $via_rise}]
    if {$casc_y + [lindex [dict get $casc outline] 1] < $ring + $clear
            || $vcasc_y + $pad > $cell(height) - $ring - $clear} {
        error "the cascode does not fit beside the channel"
    }
    array set cell [list casc_y $casc_y iramp_y $iramp_y casc_gate $casc_gate vcasc_y $vcasc_y]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

proc rampsink::place_cascode {} {
    variable cell
    draw::place $cell(casc_cell) [dict get $cell(cascode) name] $cell(casc_x) $cell(casc_y) 0
    draw::join_gates $cell(casc) $cell(casc_x) $cell(casc_y) 0
}

# Array, turned so that the drains of both rows face the channel
proc rampsink::place_array {} {
    variable cell
    variable ring
    variable pad
    variable pad_metal
    variable stub_width
    variable stub_apart
    set ground     $cell(ground)
    set height     $cell(height)
    set centres    [list $cell(row1_centre) $cell(row2_centre)]
    set turns      {270 90}
    set gate_vias  {{} {}}
    set track_vias [dict create]
    for {set r 0} {$r < 2} {incr r} {
        set cy   [lindex $centres $r]
        set side [expr {$r == 0 ? -1 : 1}]
        for {set c 0} {$c < $cell(columns)} {incr c} {
            lassign [lindex $cell(rows) $r $c] name - drain gate unit_w
            set unit_w [expr {double($unit_w)}]
            lassign [dict get $cell(unit_cells) $unit_w] unit_cell pad_centre gate_strip jog_end
            set cx [expr {$cell(array_left) + $cell(half_wid) + $c * $cell(pitch)}]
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

            # Drain stub into the channel, left of centre in the upper row and
            # right of it in the lower row, so that the two never meet. The
            # gate strip of a reference unit on that side runs on to the line's
            # track, so its stub keeps to the middle, clear of the strip.
            set y [dict get $cell(track_y) $drain]
            set stub_x [expr {$cx + $side * max(($unit_w - $stub_width) / 2.0, $stub_apart / 2.0)}]
            if {$drain eq $cell(reference_source)} {
                set strip_x [expr {$cx + $side * $gate_strip}]
                draw::vwire metal1 $strip_x [expr {$cy + $side * $jog_end}] [expr {$cell(line_y) + $side * $pad}] \
                    [expr {2.0 * $pad_metal}]
                draw::via1 $strip_x $cell(line_y)
                dict lappend track_vias $cell(line) $strip_x
                set stub_x [expr {$cx + $side * $stub_apart / 2.0}]
            }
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
    array set cell [list centres $centres gate_vias $gate_vias track_vias $track_vias]
}

# Capacitor rows, aligned on the side of their spine
proc rampsink::place_capacitors {} {
    variable cell
    variable pad_metal
    set spine_ends [dict create]
    foreach kind {gate output ramp} {
        set plan   [dict get $cell(cap_plan) $kind]
        set place  [dict get $cell(compartments) $kind]
        set toward_left [expr {$kind eq "ramp"}]
        set bars   [dict create]
        set bars_y [dict create]
        set placed 0
        foreach fingers [dict get $plan counts] slot $cell(cap_slots) {
            if {$fingers eq ""} {
                break
            }
            lassign $slot origin flip tap bar block
            set shape   [dict get $cell(cap_shapes) $fingers]
            set outline [dict get $shape outline]
            if {$toward_left} {
                set x [expr {[dict get $place left] - [lindex $outline 0]}]
            } else {
                set x [expr {[dict get $place right] - [lindex $outline 2]}]
            }
            set instance [string toupper [dict get $plan net]]_CAP[incr placed]
            draw::place $cell(name)_capacitor_$fingers $instance $x $origin $flip

            # sources and drains to the tap they face
            set middle [draw::row_y $origin $flip [dict get $shape strip_middle]]
            foreach column [dict get $shape columns] {
                draw::vwire metal1 [expr {$x + $column}] $middle $tap [expr {2.0 * $pad_metal}]
            }

            # gate bar out to the spine
            set xs  [lmap finger [dict get $shape fingers] { expr {$x + $finger} }]
            set far [expr {$toward_left ? [lindex $xs end] : [lindex $xs 0]}]
            if {[dict exists $bars $block]} {
                set known [dict get $bars $block]
                set far [expr {$toward_left ? max($far, $known) : min($far, $known)}]
            }
            dict set bars $block $far
            dict set bars_y $block $bar
        }
        set spine [dict get $place spine]
        set ys {}
        dict for {block far} $bars {
            lassign [dict get $bars_y $block] bottom top
            draw::rect metal1 $far $bottom $spine $top
            lappend ys [expr {($bottom + $top) / 2.0}]
        }
        dict set spine_ends $kind $ys
    }
    set cell(spine_ends) $spine_ends
}

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

# Row gate straps, which the reference units join to the line's track, and
# that track out to its spine, over the output line's capacitor
proc rampsink::route_gates {} {
    variable cell
    variable pad
    variable strap_width
    variable track_width
    for {set r 0} {$r < 2} {incr r} {
        set xs [lsort -real [lindex $cell(gate_vias) $r]]
        draw::hwire metal2 [expr {[lindex $xs 0] - $pad}] [expr {[lindex $xs end] + $pad}] \
            [lindex $cell(centres) $r] $strap_width
    }

    set gate_spine [dict get [dict get $cell(compartments) gate] spine]
    set last [lindex [lsort -real [dict get $cell(track_vias) $cell(line)]] end]
    draw::hwire metal2 [expr {$gate_spine - $pad}] [expr {$last + $pad}] $cell(line_y) $track_width
    draw::via1 $gate_spine $cell(line_y)
    dict lappend cell(spine_ends) gate $cell(line_y)
}

# Ramp cascode: sources on the sink track, drains on iramp, gates on vcasc
proc rampsink::route_cascode {} {
    variable cell
    variable pad
    variable half_track
    variable track_width
    set casc_x  $cell(casc_x)
    set sink_y  $cell(sink_y)
    set iramp_x $cell(iramp_x)
    set iramp_y $cell(iramp_y)
    set vcasc_y $cell(vcasc_y)

    # vias of the sources, the drains and the gates
    set casc_columns [lmap x [dict get $cell(casc) columns] { expr {$casc_x + $x} }]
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
    set casc_fingers [lmap x [dict get $cell(casc) fingers] { expr {$casc_x + $x} }]
    foreach x $casc_fingers {
        draw::gate_via $x $cell(casc_gate) $vcasc_y
    }

    # sink track, iramp bar and riser, vcasc track to the spine
    set ramp_spine [dict get [dict get $cell(compartments) ramp] spine]
    set first [lindex [lsort -real [dict get $cell(track_vias) $cell(sink)]] 0]
    draw::hwire metal2 [expr {$first - $pad}] $sink_end $sink_y $track_width
    draw::hwire metal2 [expr {$iramp_x - $half_track}] [expr {[lindex $drains end] + $pad}] $iramp_y $track_width
    draw::vwire metal2 $iramp_x $iramp_y $cell(height) $track_width
    draw::hwire metal2 [expr {[lindex $casc_fingers 0] - $pad}] [expr {$ramp_spine + $pad}] $vcasc_y $track_width
    draw::via1 $ramp_spine $vcasc_y
    dict lappend cell(spine_ends) ramp $vcasc_y
}

# Output cascodes, the reference cascode and the output line of each tier
# out to its spine
proc rampsink::route_outputs {} {
    variable cell
    variable pad
    variable track_width
    set cell(pins) [dict create]
    set reach [list 0 0]
    for {set k 0} {$k < $cell(count)} {incr k} {
        set tier [expr {$k < $cell(upper) ? 0 : 1}]
        lset reach $tier [route_output $k $tier]
    }
    lset reach 1 [route_reference]

    set out_spine [dict get [dict get $cell(compartments) output] spine]
    foreach tier {0 1} {
        set y [lindex $cell(tiers) $tier 0]
        draw::hwire metal2 [expr {$out_spine - $pad}] [lindex $reach $tier] $y $track_width
        draw::via1 $out_spine $y
        dict lappend cell(spine_ends) output $y
    }
}

# Output cascode k in its tier, its drains out through the ring to a pin
# on the edge. Returns the right end of its gate vias.
proc rampsink::route_output {k tier} {
    variable cell
    variable pad
    variable pin_length
    variable half_track
    variable track_width
    lassign [lindex $cell(branches) $k] name drain source
    set index [expr {$tier ? $k - $cell(upper) : $k}]
    set left  [expr {$cell(out_left) + $index * $cell(out_pitch)}]
    lassign [tier_device $name $source $tier $left] reach drain_y drain_columns
    draw::hwire metal2 [expr {[lindex $drain_columns 0] - $pad}] [expr {[lindex $drain_columns end] + $pad}] \
        $drain_y $track_width

    # drain riser from the middle drain column to the edge
    set riser [lindex $drain_columns [expr {[llength $drain_columns] / 2}]]
    set edge  [expr {$tier ? 0.0 : $cell(height)}]
    set inner [expr {$tier ? $pin_length : $cell(height) - $pin_length}]
    draw::vwire metal2 $riser $drain_y $edge $track_width
    dict set cell(pins) $drain [list metal2 [expr {$riser - $half_track}] $inner [expr {$riser + $half_track}] $edge]
    return $reach
}

# Reference cascode at the end of the lower tier, its drains up a lane on
# its left to the line's track. Returns the right end of its gate vias.
proc rampsink::route_reference {} {
    variable cell
    variable pad
    variable track_width
    lassign $cell(reference) name - source
    set lane $cell(ref_lane)
    lassign [tier_device $name $source 1 $cell(ref_left)] reach drain_y drain_columns
    draw::hwire metal2 [expr {$lane - $pad}] [expr {[lindex $drain_columns end] + $pad}] $drain_y $track_width
    draw::via1 $lane $drain_y
    draw::vwire metal1 $lane $drain_y $cell(line_y) $track_width
    draw::via1 $lane $cell(line_y)
    return $reach
}

# One cascode of the output size in a tier, its outline's left edge at
# left: gates to the tier's output line, sources to the source lane on its
# right and up or down that to the source net's track. Returns the right
# end of its gate vias, the y of its drain vias and its drain columns.
proc rampsink::tier_device {name source tier left} {
    variable cell
    variable clear
    variable pad
    variable bar_reach
    variable track_width
    set out     $cell(out)
    set columns [dict get $out columns]
    set fingers [dict get $out fingers]
    lassign [lindex $cell(tiers) $tier] gate_y origin flip
    set x    [expr {$left - [lindex [dict get $out outline] 0]}]
    set lane [expr {$left + $cell(out_span) + $clear + $pad}]
    draw::place $cell(out_cell) $name $x $origin $flip
    draw::join_gates $out $x $origin $flip

    # gate bar over the contacts, one via to the line for each finger
    set bar_low  [draw::row_y $origin $flip [dict get $out gate_metal_bottom]]
    set bar_high [draw::row_y $origin $flip [expr {$cell(out_top) + $bar_reach}]]
    draw::rect metal1 [expr {$x + [lindex $columns 0] - $pad}] $bar_low \
        [expr {$x + [lindex $columns end] + $pad}] $bar_high
    foreach finger $fingers {
        draw::via1 [expr {$x + $finger}] $gate_y
    }

    # Source bar near the gates, drain vias near the ring; sources from the
    # left end
    set source_y [draw::row_y $origin $flip [expr {[dict get $out strip_top] - $pad}]]
    set drain_y  [draw::row_y $origin $flip [expr {[dict get $out strip_bottom] + $pad}]]
    set source_columns {}
    set drain_columns {}
    for {set j 0} {$j < [llength $columns]} {incr j} {
        set column [expr {$x + [lindex $columns $j]}]
        if {$j % 2} {
            draw::via1 $column $drain_y
            lappend drain_columns $column
        } else {
            draw::via1 $column $source_y
            lappend source_columns $column
        }
    }
    draw::hwire metal2 [expr {[lindex $source_columns 0] - $pad}] [expr {$lane + $pad}] $source_y $track_width

    # source lane from the channel track to the source bar
    set y [dict get $cell(track_y) $source]
    set last [lindex [lsort -real [dict get $cell(track_vias) $source]] end]
    draw::vwire metal1 $lane $y $source_y $track_width
    draw::via1 $lane $y
    draw::via1 $lane $source_y
    draw::hwire metal2 [expr {$lane - $pad}] [expr {$last + $pad}] $y $track_width
    return [list [expr {$x + [lindex $fingers end] + $pad}] $drain_y $drain_columns]
}

# Spines, each with a riser to a pin on the top edge
proc rampsink::route_spines {} {
    variable cell
    variable pad
    variable spine_width
    variable track_width
    set risers [dict create]
    foreach kind {gate output ramp} {
        set spine  [dict get [dict get $cell(compartments) $kind] spine]
        set ys     [dict get $cell(spine_ends) $kind]
        set bottom [tcl::mathfunc::min {*}$ys]
        set top    [tcl::mathfunc::max {*}$ys]
        draw::vwire metal1 $spine [expr {$bottom - $pad}] [expr {$top + $pad}] $spine_width
        draw::via1 $spine $top
        draw::vwire metal2 $spine $top $cell(height) $track_width
        dict set risers $kind $spine
    }
    set cell(risers) $risers
}

# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------

proc rampsink::taps {} {
    variable cell
    variable half_ring
    set width  $cell(width)
    set height $cell(height)
    set plate  $cell(plate)
    lassign $cell(dividers) divider1 - divider3 divider4

    # Ring, dividers and the channel stripe of the array. The channel stripe
    # has no metal, because the drain stubs cross it on metal1.
    draw::tap_ring 0 0 $width $height $cell(dividers)
    set channel_tap [expr {($cell(channel_floor) + $cell(channel_roof)) / 2.0}]
    draw::tap_stripe [expr {$divider3 - $half_ring}] [expr {$channel_tap - $half_ring}] \
        [expr {$divider4 + $half_ring}] [expr {$channel_tap + $half_ring}] $draw::tap_cross 0

    # Capacitor stripes between blocks, clear of the spines. Under the gate
    # line's track, a metal1 plate shields the output line's capacitor.
    set stripes [lindex $cell(cap_stack) 1]
    foreach kind {gate output ramp} {
        set place [dict get $cell(compartments) $kind]
        switch $kind {
            gate   { set from 0; set to [dict get $place right] }
            output { set from [expr {$divider1 - $half_ring}]; set to [dict get $place right] }
            ramp   { set from [dict get $place left]; set to $width }
        }
        foreach y $stripes {
            draw::tap_stripe $from [expr {$y - $half_ring}] $to [expr {$y + $half_ring}] $draw::tap_cross
        }
        if {$kind eq "output"} {
            draw::rect metal1 $from [lindex $plate 0] $to [lindex $plate 1]
        }
    }
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# Every port of the driver's list at its place: the lines and iramp on the
# top edge, the outputs at their drain risers, the ground on the ring
proc rampsink::pins {} {
    variable cell
    variable ring
    variable pin_length
    variable half_track
    set height $cell(height)
    set places $cell(pins)
    set risers [dict merge $cell(risers) [dict create iramp $cell(iramp_x)]]
    foreach {kind net} [list gate $cell(line) output [dict get $cell(outputs) gate] \
                             ramp [dict get $cell(cascode) gate] iramp [dict get $cell(cascode) drain]] {
        set x [dict get $risers $kind]
        dict set places $net [list metal2 [expr {$x - $half_track}] [expr {$height - $pin_length}] \
                                  [expr {$x + $half_track}] $height]
    }
    dict set places $cell(ground) [list metal1 $ring 0 [expr {$ring + $pin_length}] $ring]
    set index 0
    foreach port $cell(ports) {
        if {![dict exists $places $port]} {
            error "port $port has no place in the layout"
        }
        draw::pin $port {*}[dict get $places $port] [incr index]
    }
}
