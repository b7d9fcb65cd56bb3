# ---------------------------------------------------------------------------
# rampsink.tcl : Magic procs that draw the cell rampsink
# ---------------------------------------------------------------------------

namespace eval rampsink {
    variable clear       0.5
    variable row_gap     0.3
    variable pair_gap    0.3
    variable track_width 0.3
    variable track_pitch 0.5
    variable track_clear 0.45
    variable stub_width  0.26
    variable stub_apart  0.46
    variable strap_width 0.32
    variable spine_width 0.32
    variable metal_space 0.14
    variable wide_space  0.28
    variable bar_reach   0.1
    variable plate_reach 1.5
    variable casc_finger 10.0
    variable cap_finger  26.0
    variable via_rise    0.14
    variable pin_length  0.5
    variable pad_metal   0.115
    variable diff_edge   0.06
    variable jog_reach   0.12
    variable casc_spread 2.0
    variable search      30
    variable tap_reach   14.5
    variable rows_more   2
    variable other_width 30.0
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

proc rampsink::mos_parameters {w l nf top bottom} {
    return [list w $w l $l nf $nf m 1 guard 0 topc $top botc $bottom \
                 viasrc 100 viadrn 100 viagate 100 full_metal 0]
}

# Contact centres of an n-channel device cell, measured from what the
# generator drew. Source and drain contacts alternate from the left. The
# gate metal is that of a cell with its gate contacts on top.
#
# Under a length that the kit sets, the generator staggers the gate contacts
# of a cell of several fingers, the first finger's below the strip. Then join
# holds a poly bar across the finger ends above the strip, which ties every
# gate to the contacts on top, and a metal1 bar over the contacts below,
# which alone are under the least metal1 area. Otherwise join is empty.
proc rampsink::measure {cell nf} {
    load $cell
    select top cell
    set outline  [lmap value [box values] { string trimright $value um }]
    set contacts [draw::layer_box ndc]
    set metal    [draw::layer_box metal1]
    set half_cut $draw::cut_half
    lassign $outline left floor right ceiling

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
    set bottom    [lindex $contacts 1]
    set top       [lindex $contacts 3]
    set middle    [expr {($bottom + $top) / 2.0}]
    set gates     [draw::layer_box pc [list $left $middle $right $ceiling]]
    set enclosure [expr {[lindex $metal 3] - [lindex $gates 3]}]

    # staggered gate contacts, where the first finger has none above
    set join {}
    if {[lindex $gates 0] > [lindex $fingers 0]} {
        set edge  [expr {$top + [dict get $sky130::ruleset diff_surround]}]
        set low   [expr {$edge + [dict get $sky130::ruleset diff_poly_space]}]
        set high  [expr {[lindex $gates 3] + [dict get $sky130::ruleset poly_surround]}]
        set ends  [draw::layer_box poly [list $left $edge $right $low]]
        set below [draw::layer_box pc [list $left $floor $right $middle]]
        lassign $ends x0 - x1
        lappend join [list poly $x0 $low $x1 $high] \
                     [list metal1 $x0 [expr {[lindex $below 1] - $enclosure}] $x1 \
                                      [expr {[lindex $below 3] + $enclosure}]]
    }
    return [dict create outline $outline columns $columns fingers $fingers \
                strip_bottom $bottom strip_top $top strip_middle $middle \
                gate_top [expr {[lindex $gates 3] - $half_cut}] \
                gate_bottom [expr {[lindex $gates 1] + $half_cut}] \
                gate_end [lindex $gates 2] \
                gate_metal_bottom [expr {[lindex $gates 1] - $enclosure}] \
                gate_metal_top [lindex $metal 3] join $join]
}

# Bars of a placed cell with staggered gate contacts
proc rampsink::join_gates {shape x origin flip} {
    foreach bar [dict get $shape join] {
        lassign $bar layer x0 y0 x1 y1
        draw::rect $layer [expr {$x + $x0}] [row_y $origin $flip $y0] [expr {$x + $x1}] [row_y $origin $flip $y1]
    }
}

# Fingers of equal width for a total width, no taller than room. Widths are
# whole multiples of 10 nm, so that the generator's half widths stay on the
# 5 nm grid.
proc rampsink::fingers_for {total room} {
    set count [expr {max(1, int(ceil($total / $room)))}]
    set width [expr {round($total / $count / 0.01) * 0.01}]
    while {$width > $room + 1e-9} {
        incr count
        set width [expr {round($total / $count / 0.01) * 0.01}]
    }
    return [list $count $width]
}

# A measured cell with its height and the top of its outline, which the
# generator centres on the origin
proc rampsink::heights {shape} {
    set top [lindex [dict get $shape outline] 3]
    return [dict merge $shape [dict create height [expr {2.0 * $top}] top $top]]
}

# ---------------------------------------------------------------------------
# Row stacks
# ---------------------------------------------------------------------------

# Rows stacked upward from floor to roof in blocks: pairs that face each
# other across a shared gate bar, and one row alone at the top or the bottom
# when the count is odd, its gate toward the ring. Taps lie between blocks.
# Each block keeps a zone about its gate bar, depth deep from a row's gate
# edge, out of the band where the channel tracks pass. Of the ways to do so,
# the one with the widest margin to the band is taken. Returns the blocks as
# {kind start} and the tap centres between them, or nothing when the rows do
# not fit.
proc rampsink::stack {count height gap depth floor roof band} {
    variable clear
    set tap    $draw::tap_width
    set far    1e9
    set pairs  [lrepeat [expr {$count / 2}] pair]
    set orders [expr {$count % 2 ? [list [concat $pairs top] [concat bottom $pairs]] : [list $pairs]}]
    lassign $band low high

    set best {}
    set widest -1.0
    foreach kinds $orders {
        # packed from the floor
        set starts {}
        set y [expr {$floor + $clear}]
        foreach kind $kinds {
            lappend starts $y
            set y [expr {$y + [block_height $kind $height $gap] + 2.0 * $clear + $tap}]
        }
        set slack [expr {$roof - ($y - $clear - $tap)}]
        if {$slack < 0} {
            continue
        }
        set zones [lmap kind $kinds start $starts { zone $kind $start $height $gap $depth }]

        # band below block k: that block and those above it rise by the slack
        for {set k 0} {$k <= [llength $kinds]} {incr k} {
            set below  [expr {$k > 0 ? $low - [lindex $zones $k-1 1] : $far}]
            set above  [expr {$k < [llength $kinds] ? [lindex $zones $k 0] + $slack - $high : $far}]
            set margin [expr {min($below, $above)}]
            if {$margin >= 0 && $margin > $widest} {
                set widest $margin
                set moved {}
                for {set i 0} {$i < [llength $starts]} {incr i} {
                    lappend moved [expr {[lindex $starts $i] + ($i >= $k ? $slack : 0.0)}]
                }
                set best [list $kinds $moved]
            }
        }
    }
    if {![llength $best]} {
        return {}
    }

    lassign $best kinds starts
    set blocks {}
    set taps {}
    foreach kind $kinds start $starts {
        if {[llength $blocks]} {
            lassign [lindex $blocks end] before_kind before_start
            set end [expr {$before_start + [block_height $before_kind $height $gap]}]
            lappend taps [expr {($end + $start) / 2.0}]
        }
        lappend blocks [list $kind $start]
    }
    return [list $blocks $taps]
}

proc rampsink::block_height {kind height gap} {
    return [expr {$kind eq "pair" ? 2.0 * $height + $gap : $height}]
}

proc rampsink::zone {kind start height gap depth} {
    switch $kind {
        pair   { set edge [expr {$start + $height}]; set far [expr {$edge + $gap}] }
        top    { set edge [expr {$start + $height}]; set far $edge }
        bottom { set edge $start; set far $start }
    }
    return [list [expr {$edge - $depth}] [expr {$far + $depth}]]
}

# The band grown by reach on each side, but no closer than the zones. An
# edge that ends near a tap stripe takes the whole stripe in, so that the
# metal between them leaves neither a notch nor a hole.
proc rampsink::widen {layout height gap depth band reach floor roof space} {
    lassign $layout blocks taps
    lassign $band low high
    set bottom [expr {$low - $reach}]
    set top    [expr {$high + $reach}]
    foreach block $blocks {
        lassign [zone {*}$block $height $gap $depth] zone_low zone_high
        if {$zone_high <= $low} {
            set bottom [expr {max($bottom, $zone_high)}]
        } elseif {$zone_low >= $high} {
            set top [expr {min($top, $zone_low)}]
        }
    }

    set half [expr {$draw::tap_width / 2.0}]
    foreach y [list [expr {$floor - $half}] {*}$taps [expr {$roof + $half}]] {
        if {$bottom > $y - $half && $bottom < $y + $half + $space} {
            set bottom [expr {$y - $half}]
        }
        if {$top < $y + $half && $top > $y - $half - $space} {
            set top [expr {$y + $half}]
        }
    }
    return [list $bottom $top]
}

# Most rows of a shape that stack under the roof
proc rampsink::rows_under {roof height gap depth floor band} {
    set count [expr {int(($roof - $floor) / $height) + 1}]
    while {$count > 0 && ![llength [stack $count $height $gap $depth $floor $roof $band]]} {
        incr count -1
    }
    return $count
}

# Lowest roof from low to high under which count rows stack, on a 10 nm
# grid, or nothing. More room never undoes a stack, so halving works.
proc rampsink::roof_for {count height gap depth floor band low high} {
    variable search
    if {![llength [stack $count $height $gap $depth $floor $high $band]]} {
        return ""
    }
    for {set i 0} {$i < $search && $high - $low > 0.01} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[llength [stack $count $height $gap $depth $floor $middle $band]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {ceil($high / 0.01 - 1e-6) * 0.01}]
}

# Rows of a stack: cell origin y, flip, y of the tap that the source and
# drain side faces, the gate bar and the block. A flipped row has its gate
# contacts below.
proc rampsink::stack_rows {layout shape gap floor roof} {
    lassign $layout blocks taps
    set half_tap [expr {$draw::tap_width / 2.0}]
    set height   [dict get $shape height]
    set top      [dict get $shape top]
    set depth    [expr {$top - [dict get $shape gate_metal_bottom]}]
    set rows {}
    set last [expr {[llength $blocks] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lindex $blocks $i] kind start
        set below [expr {$i == 0 ? $floor - $half_tap : [lindex $taps [expr {$i - 1}]]}]
        set above [expr {$i == $last ? $roof + $half_tap : [lindex $taps $i]}]
        set edge  [expr {$start + $height}]
        set lip   [expr {$top - [dict get $shape gate_metal_top]}]
        switch $kind {
            pair {
                set bar [list [expr {$edge - $depth}] [expr {$edge + $gap + $depth}]]
                lappend rows [list [expr {$start + $top}] 0 $below $bar $i] \
                             [list [expr {$edge + $gap + $top}] v $above $bar $i]
            }
            top {
                set bar [list [expr {$edge - $depth}] [expr {$edge - $lip}]]
                lappend rows [list [expr {$start + $top}] 0 $below $bar $i]
            }
            bottom {
                set bar [list [expr {$start + $lip}] [expr {$start + $depth}]]
                lappend rows [list [expr {$start + $top}] v $above $bar $i]
            }
        }
    }
    return $rows
}

# Rough area of the cell with each capacitor spread over count rows, and
# other as the width of all but the capacitors
proc rampsink::area {height count totals single step other} {
    set width $other
    foreach total $totals {
        set width [expr {$width + $single + (ceil(double($total) / $count) - 1) * $step}]
    }
    return [expr {$height * $width}]
}

proc rampsink::span {shape} {
    lassign [dict get $shape outline] left bottom right top
    return [expr {$right - $left}]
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

# A y measured in a cell with its gate contacts on top, in a placed row
proc rampsink::row_y {origin flip value} {
    return [expr {$flip eq "v" ? $origin - $value : $origin + $value}]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc rampsink::draw {cell ground unit rows cascode outputs capacitors ports} {
    variable clear
    variable row_gap
    variable pair_gap
    variable track_width
    variable track_pitch
    variable track_clear
    variable stub_width
    variable stub_apart
    variable strap_width
    variable spine_width
    variable metal_space
    variable wide_space
    variable bar_reach
    variable plate_reach
    variable casc_finger
    variable cap_finger
    variable via_rise
    variable pin_length
    variable pad_metal
    variable diff_edge
    variable jog_reach
    variable casc_spread
    variable tap_reach
    variable rows_more
    variable other_width
    set ring       $draw::tap_width
    set half_ring  [expr {$ring / 2.0}]
    set pad        [expr {$draw::via_pad / 2.0}]
    set half_spine [expr {$spine_width / 2.0}]
    set half_track [expr {$track_width / 2.0}]
    units microns
    snap internal

    # unit cells, one for each width in the rows. The widest sets the
    # array pitch, and every unit is centred on its slot.
    set common_w   [expr {double([dict get $unit w])}]
    set unit_l     [expr {double([dict get $unit l])}]
    set unit_model sky130_fd_pr__[dict get $unit model]
    set unit_cells [dict create]
    set half_len   0.0
    set half_wid   0.0
    foreach row $rows {
        foreach entry $row {
            lassign $entry name - - - w
            if {![string is double -strict $w] || $w <= 0} {
                error "unit $name has no width in its row entry"
            }
            set w [expr {double($w)}]
            if {[dict exists $unit_cells $w]} {
                continue
            }
            set unit_cell  [unit_name $cell $w $unit_l $common_w]
            draw::device_cell $unit_cell $unit_model [mos_parameters $w $unit_l 1 1 1]
            set shape      [measure $unit_cell 1]
            set outline    [dict get $shape outline]
            set half_len   [expr {max($half_len, [lindex $outline 2])}]
            set half_wid   [expr {max($half_wid, [lindex $outline 3])}]
            set pad_centre [lindex [dict get $shape columns] 1]
            set gate_strip [dict get $shape gate_top]
            set jog_end    [expr {[dict get $shape gate_end] - $jog_reach}]
            dict set unit_cells $w [list $unit_cell $pad_centre $gate_strip $jog_end]
        }
    }

    # ---------------------------------------------------------------------------
    # Nets
    # ---------------------------------------------------------------------------

    # drain nets of the array and the gate line
    set drain_nets {}
    set line ""
    foreach row $rows {
        foreach entry $row {
            lassign $entry name role drain gate
            if {$drain ne $ground} {
                lappend drain_nets $drain
            }
            if {$gate ne $ground} {
                set line $gate
            }
        }
    }
    set drain_nets [lsort -unique $drain_nets]

    # channel tracks, top to bottom: the odrain tracks of the upper tier of
    # output cascodes, the gate line, those of the lower tier, the sink
    set sink     [dict get $cascode source]
    set branches [dict get $outputs devices]
    set count    [llength $branches]
    set upper    [expr {($count + 1) / 2}]
    set lower    [expr {$count - $upper}]
    set odrains  [lmap branch $branches { lindex $branch 2 }]
    set nets     [list {*}[lrange $odrains 0 $upper-1] $line {*}[lrange $odrains $upper end] $sink]
    if {[lsort $nets] ne $drain_nets || [llength $nets] != [llength $drain_nets]} {
        error "the array drains [join $drain_nets {, }] must be the gate line and the cascode sources"
    }

    # capacitor groups by the line that each holds
    set lines [dict create $line gate [dict get $cascode gate] ramp [dict get $outputs gate] output]
    if {[dict size $lines] != 3} {
        error "the gate line and the two cascode lines must be three nets"
    }
    set groups [dict create]
    foreach group $capacitors {
        set net [dict get $group gate]
        if {![dict exists $lines $net] || [dict exists $groups [dict get $lines $net]]} {
            error "no single capacitor compartment for the line $net"
        }
        dict set groups [dict get $lines $net] $group
    }
    if {[dict size $groups] != 3} {
        error "each of the three lines needs its capacitor"
    }

    # ---------------------------------------------------------------------------
    # Heights
    # ---------------------------------------------------------------------------

    # array compartment, which sets the least height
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
    set line_y [dict get $track_y $line]
    set sink_y [dict get $track_y $sink]
    set floor  $ring

    # capacitor rows, each finger at the schematic's own width. A finger over
    # 26 um would leave diffusion beyond the 15 um reach of the taps (LU.2).
    set cap_model sky130_fd_pr__[dict get [dict get $groups gate] model]
    set cap_w     [expr {double([dict get [dict get $groups gate] w])}]
    set cap_l     [expr {double([dict get [dict get $groups gate] l])}]
    foreach kind {ramp output} {
        set group [dict get $groups $kind]
        if {[dict get $group w] != $cap_w || [dict get $group l] != $cap_l
                || "sky130_fd_pr__[dict get $group model]" ne $cap_model} {
            error "the three capacitors must have fingers of one model and size"
        }
    }
    if {$cap_w > $cap_finger} {
        error "a capacitor finger of $cap_w um is over the $cap_finger um that the taps reach (LU.2)"
    }
    draw::device_cell ${cell}_probe $cap_model [mos_parameters $cap_w $cap_l 1 1 0]
    set probe     [measure ${cell}_probe 1]
    set cap_shape [heights $probe]
    set cap_high  [dict get $cap_shape height]
    set cap_depth [expr {[dict get $cap_shape top] - [dict get $cap_shape gate_metal_bottom] + $wide_space}]

    # the gate line's track crosses the output line's capacitor on its way
    # to its own, over a plate
    set plate [list [expr {$line_y - $track_clear}] [expr {$line_y + $track_clear}]]

    # cell height: the array's, or more where one or two more capacitor rows
    # save more width than the height costs. The upper units must stay within
    # reach of the channel stripe or the ring (LU.2).
    set step     [expr {[lindex [dict get $probe columns] 1] - [lindex [dict get $probe columns] 0]}]
    set single   [span $probe]
    set totals   [lmap group [dict values $groups] { llength [dict get $group names] }]
    set other    [expr {$columns * (2.0 * $half_wid + $row_gap) + $other_width}]
    set highest  [expr {($channel_floor + $channel_roof + $ring) / 2.0 + 2.0 * $tap_reach + $ring}]
    set cap_rows [rows_under [expr {$height - $ring}] $cap_high $pair_gap $cap_depth $floor $plate]
    set least    [expr {$cap_rows ? [area $height $cap_rows $totals $single $step $other] : 1e12}]
    set first    $cap_rows
    for {set more 1} {$more <= $rows_more && $highest > $height} {incr more} {
        set stacked [expr {$first + $more}]
        set roof    [roof_for $stacked $cap_high $pair_gap $cap_depth $floor $plate \
                         [expr {$height - $ring}] [expr {$highest - $ring}]]
        if {$roof ne ""} {
            set taller [expr {$roof + $ring}]
            set area   [area $taller $stacked $totals $single $step $other]
            if {$area < $least} {
                set least    $area
                set height   $taller
                set cap_rows $stacked
            }
        }
    }
    if {!$cap_rows} {
        error "no capacitor finger of $cap_w um fits the height of [format %.2f $height] um"
    }
    set roof      [expr {$height - $ring}]
    set cap_stack [stack $cap_rows $cap_high $pair_gap $cap_depth $floor $roof $plate]
    set cap_slots [stack_rows $cap_stack $cap_shape $pair_gap $floor $roof]
    set plate     [widen $cap_stack $cap_high $pair_gap $cap_depth $plate $plate_reach $floor $roof $wide_space]

    # output cascodes in two tiers about the channel, gates toward it on the
    # output line, drains against the ring and out through it. The line must
    # run a via's width clear of the tracks; the fingers take the room left.
    # An even finger count puts sources on both ends, so that the drains of
    # neighbours face odrain metal rather than each other.
    set out_w      [expr {double([dict get $outputs w])}]
    set out_l      [expr {double([dict get $outputs l])}]
    set up_line    [expr {[dict get $track_y [lindex $odrains 0]] + 2.0 * $pad + $metal_space}]
    set down_line  [expr {[dict get $track_y [lindex $odrains end]] - 2.0 * $pad - $metal_space}]
    set margin     [expr {[dict get $cap_shape top] - $cap_w / 2.0}]
    set lip        [expr {[dict get $cap_shape top] - [dict get $cap_shape gate_metal_bottom]}]
    set beyond     [expr {($bar_reach - $lip) / 2.0 + 2.0 * $margin}]
    set out_room   [expr {$roof - $clear - $up_line - $beyond}]
    if {$lower} {
        set out_room [expr {min($out_room, $down_line - $floor - $clear - $beyond)}]
    }
    set strip      [expr {[dict get $cap_shape strip_top] - [dict get $cap_shape strip_bottom]}]
    set out_least  [expr {$track_pitch + 2.0 * $pad + $cap_w - $strip}]
    if {$out_room < $out_least || $out_w < $out_least} {
        error "output cascodes of $out_w um have no room for fingers of [format %.2f $out_least] um or more"
    }
    lassign [fingers_for $out_w [expr {min($casc_finger, $out_room)}]] out_nf out_fw
    if {$out_nf % 2 && $out_w / ($out_nf + 1) >= $out_least} {
        incr out_nf
        set out_fw [expr {round($out_w / $out_nf / 0.01) * 0.01}]
    }
    if {$out_fw < $out_least} {
        error "output cascodes of $out_w um split into fingers of $out_fw um,\
               under the [format %.2f $out_least] um of two vias"
    }
    set out_cell ${cell}_output_cascode
    draw::device_cell $out_cell sky130_fd_pr__[dict get $outputs model] [mos_parameters $out_fw $out_l $out_nf 1 0]
    set out      [measure $out_cell $out_nf]
    set out_top  [lindex [dict get $out outline] 3]
    set offset   [expr {($out_top + $bar_reach + [dict get $out gate_metal_bottom]) / 2.0}]
    set up       [expr {$roof - $clear - $out_top}]
    set down     [expr {$floor + $clear + $out_top}]
    set tiers    [list [list [expr {$up - $offset}] $up v] [list [expr {$down + $offset}] $down 0]]
    if {$up - $offset < $up_line - 0.001 || ($lower && $down + $offset > $down_line + 0.001)} {
        error "the output lines come too close to the channel tracks"
    }
    puts "PLAN output cascodes $count x $out_nf fingers of w $out_fw l $out_l"

    # ramp cascode, fingers no taller than the room about the sink track.
    # The middle of a finger lies between half a track pitch and half the
    # spread above the sink track.
    set casc_l    [expr {double([dict get $cascode l])}]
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

    # capacitor cells: full rows and one shorter row, shared by the groups
    set cap_plan   [dict create]
    set cap_shapes [dict create]
    foreach kind {gate output ramp} {
        set group  [dict get $groups $kind]
        set total  [llength [dict get $group names]]
        set across [expr {int(ceil(double($total) / $cap_rows))}]
        set used   [expr {int(ceil(double($total) / $across))}]
        set counts [lrepeat [expr {$used - 1}] $across]
        lappend counts [expr {$total - ($used - 1) * $across}]
        foreach nf [lsort -unique -integer $counts] {
            if {![dict exists $cap_shapes $nf]} {
                draw::device_cell ${cell}_capacitor_$nf $cap_model [mos_parameters $cap_w $cap_l $nf 1 0]
                dict set cap_shapes $nf [measure ${cell}_capacitor_$nf $nf]
                if {[llength [dict get $cap_shapes $nf join]]} {
                    error "capacitor rows of l $cap_l um get gate contacts below the strip as well,\
                           where their sources and drains run to the tap; give a longer cap_l"
                }
            }
        }
        dict set cap_plan $kind [dict create counts $counts span [span [dict get $cap_shapes $across]] \
                                     net [dict get $group gate]]
        puts "PLAN capacitor [dict get $group gate] $total fingers of w $cap_w l $cap_l\
              in rows of [join $counts { }]"
    }

    # ---------------------------------------------------------------------------
    # Widths
    # ---------------------------------------------------------------------------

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

    # output cascodes, each with its odrain lane on its right
    set out_outline [dict get $out outline]
    set out_span    [span $out]
    set out_pitch   [expr {$out_span + 2.0 * $clear + 2.0 * $pad}]
    set out_left    [expr {$divider2 + $half_ring + $clear}]
    set divider3    [expr {$out_left + $upper * $out_pitch + $half_ring}]

    # array
    set array_left  [expr {$divider3 + $half_ring + $clear}]
    set pitch       [expr {2.0 * $half_wid + $row_gap}]
    set array_right [expr {$array_left + $columns * $pitch - $row_gap}]
    set divider4    [expr {$array_right + $clear + $half_ring}]
    puts "PLAN array 2 rows of $columns units at a pitch of [format %.3f $pitch] um"
    dict for {w entry} $unit_cells {
        puts "PLAN unit [lindex $entry 0] w $w l $unit_l"
    }

    # ramp cascode, with the iramp riser on its left
    set casc_outline [dict get $casc outline]
    set iramp_x      [expr {$divider4 + $half_ring + $clear + $half_track}]
    set casc_x       [expr {$iramp_x + $pad + $clear - [lindex $casc_outline 0]}]
    set divider5     [expr {$casc_x + [lindex $casc_outline 2] + $clear + $half_ring}]

    # ramp line capacitor, spine on its left
    set spine [expr {$divider5 + $half_ring + $clear + $half_spine}]
    set x     [expr {$spine + $half_spine + $clear}]
    set right [expr {$x + [dict get [dict get $cap_plan ramp] span]}]
    dict set compartments ramp [dict create left $x right $right spine $spine]
    set width [expr {$right + $clear + $ring}]

    # y of the ramp cascode: sources on the sink track, drains on a bar above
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
    draw::place $casc_cell [dict get $cascode name] $casc_x $casc_y 0
    join_gates $casc $casc_x $casc_y 0

    # array, turned so that the drains of both rows face the channel
    set centres    [list $row1_centre $row2_centre]
    set turns      {270 90}
    set gate_vias  {{} {}}
    set track_vias [dict create]
    for {set r 0} {$r < 2} {incr r} {
        set cy   [lindex $centres $r]
        set side [expr {$r == 0 ? -1 : 1}]
        for {set c 0} {$c < $columns} {incr c} {
            lassign [lindex $rows $r $c] name role drain gate unit_w
            set unit_w [expr {double($unit_w)}]
            lassign [dict get $unit_cells $unit_w] unit_cell pad_centre gate_strip jog_end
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

    # capacitor rows, aligned on the side of their spine
    set spine_ends [dict create]
    foreach kind {gate output ramp} {
        set plan   [dict get $cap_plan $kind]
        set place  [dict get $compartments $kind]
        set toward_left [expr {$kind eq "ramp"}]
        set bars   [dict create]
        set bars_y [dict create]
        set placed 0
        foreach fingers [dict get $plan counts] slot $cap_slots {
            if {$fingers eq ""} {
                break
            }
            lassign $slot origin flip tap bar block
            set shape   [dict get $cap_shapes $fingers]
            set outline [dict get $shape outline]
            if {$toward_left} {
                set x [expr {[dict get $place left] - [lindex $outline 0]}]
            } else {
                set x [expr {[dict get $place right] - [lindex $outline 2]}]
            }
            set instance [string toupper [dict get $plan net]]_CAP[incr placed]
            draw::place ${cell}_capacitor_$fingers $instance $x $origin $flip

            # sources and drains to the tap they face
            set middle [row_y $origin $flip [dict get $shape strip_middle]]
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

    # ---------------------------------------------------------------------------
    # Routing
    # ---------------------------------------------------------------------------

    # row gate straps; the reference diodes join them to the line's track
    for {set r 0} {$r < 2} {incr r} {
        set xs [lsort -real [lindex $gate_vias $r]]
        draw::hwire metal2 [expr {[lindex $xs 0] - $pad}] [expr {[lindex $xs end] + $pad}] [lindex $centres $r] \
            $strap_width
    }

    # gate line track out to its spine, over the output line's capacitor
    set gate_spine [dict get [dict get $compartments gate] spine]
    set last [lindex [lsort -real [dict get $track_vias $line]] end]
    draw::hwire metal2 [expr {$gate_spine - $pad}] [expr {$last + $pad}] $line_y $track_width
    draw::via1 $gate_spine $line_y
    dict lappend spine_ends gate $line_y

    # ramp cascode: sources on the sink track, drains on iramp, gates on vcasc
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
    set ramp_spine [dict get [dict get $compartments ramp] spine]
    set first [lindex [lsort -real [dict get $track_vias $sink]] 0]
    draw::hwire metal2 [expr {$first - $pad}] $sink_end $sink_y $track_width
    draw::hwire metal2 [expr {$iramp_x - $half_track}] [expr {[lindex $drains end] + $pad}] $iramp_y $track_width
    draw::vwire metal2 $iramp_x $iramp_y $height $track_width
    draw::hwire metal2 [expr {[lindex $casc_fingers 0] - $pad}] [expr {$ramp_spine + $pad}] $vcasc_y $track_width
    draw::via1 $ramp_spine $vcasc_y
    dict lappend spine_ends ramp $vcasc_y

    # output cascodes: gates to the output line of their tier, sources to
    # their odrain lane, drains out through the ring to a pin on the edge
    set out_spine   [dict get [dict get $compartments output] spine]
    set out_columns [dict get $out columns]
    set out_fingers [dict get $out fingers]
    set pins  [dict create]
    set reach [list 0 0]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $branches $k] name drain source
        set tier [expr {$k < $upper ? 0 : 1}]
        set index [expr {$k < $upper ? $k : $k - $upper}]
        lassign [lindex $tiers $tier] gate_y origin flip
        set x    [expr {$out_left + $index * $out_pitch - [lindex $out_outline 0]}]
        set lane [expr {$out_left + $index * $out_pitch + $out_span + $clear + $pad}]
        draw::place $out_cell $name $x $origin $flip
        join_gates $out $x $origin $flip

        # gate bar over the contacts, one via to the line for each finger
        set bar_low  [row_y $origin $flip [dict get $out gate_metal_bottom]]
        set bar_high [row_y $origin $flip [expr {$out_top + $bar_reach}]]
        draw::rect metal1 [expr {$x + [lindex $out_columns 0] - $pad}] $bar_low \
            [expr {$x + [lindex $out_columns end] + $pad}] $bar_high
        foreach finger $out_fingers {
            draw::via1 [expr {$x + $finger}] $gate_y
        }
        lset reach $tier [expr {$x + [lindex $out_fingers end] + $pad}]

        # source bar near the gates, drain bar near the ring; sources from
        # the left end
        set source_y [row_y $origin $flip [expr {[dict get $out strip_top] - $pad}]]
        set drain_y  [row_y $origin $flip [expr {[dict get $out strip_bottom] + $pad}]]
        set source_columns {}
        set drain_columns {}
        for {set j 0} {$j < [llength $out_columns]} {incr j} {
            set column [expr {$x + [lindex $out_columns $j]}]
            if {$j % 2} {
                draw::via1 $column $drain_y
                lappend drain_columns $column
            } else {
                draw::via1 $column $source_y
                lappend source_columns $column
            }
        }
        draw::hwire metal2 [expr {[lindex $source_columns 0] - $pad}] [expr {$lane + $pad}] $source_y $track_width
        draw::hwire metal2 [expr {[lindex $drain_columns 0] - $pad}] [expr {[lindex $drain_columns end] + $pad}] \
            $drain_y $track_width

        # drain riser from the middle drain column to the edge
        set riser [lindex $drain_columns [expr {[llength $drain_columns] / 2}]]
        set edge  [expr {$tier ? 0.0 : $height}]
        set inner [expr {$tier ? $pin_length : $height - $pin_length}]
        draw::vwire metal2 $riser $drain_y $edge $track_width
        dict set pins $drain [list metal2 [expr {$riser - $half_track}] $inner [expr {$riser + $half_track}] $edge]

        # odrain lane from the channel track to the source bar
        set y [dict get $track_y $source]
        set last [lindex [lsort -real [dict get $track_vias $source]] end]
        draw::vwire metal1 $lane $y $source_y $track_width
        draw::via1 $lane $y
        draw::via1 $lane $source_y
        draw::hwire metal2 [expr {$lane - $pad}] [expr {$last + $pad}] $y $track_width
    }
    foreach tier {0 1} {
        if {[lindex $reach $tier] > 0} {
            set y [lindex $tiers $tier 0]
            draw::hwire metal2 [expr {$out_spine - $pad}] [lindex $reach $tier] $y $track_width
            draw::via1 $out_spine $y
            dict lappend spine_ends output $y
        }
    }

    # spines, each with a riser to a pin on the top edge
    set risers [dict create]
    foreach kind {gate output ramp} {
        set spine  [dict get [dict get $compartments $kind] spine]
        set ys     [dict get $spine_ends $kind]
        set bottom [tcl::mathfunc::min {*}$ys]
        set top    [tcl::mathfunc::max {*}$ys]
        draw::vwire metal1 $spine [expr {$bottom - $pad}] [expr {$top + $pad}] $spine_width
        draw::via1 $spine $top
        draw::vwire metal2 $spine $top $height $track_width
        dict set risers $kind $spine
    }

    # ---------------------------------------------------------------------------
    # Taps
    # ---------------------------------------------------------------------------

    # ring, dividers and the channel stripe of the array. The channel stripe
    # has no metal, because the drain stubs cross it on metal1.
    draw::tap_ring 0 0 $width $height [list $divider1 $divider2 $divider3 $divider4 $divider5]
    set channel_tap [expr {($channel_floor + $channel_roof) / 2.0}]
    draw::tap_stripe [expr {$divider3 - $half_ring}] [expr {$channel_tap - $half_ring}] \
        [expr {$divider4 + $half_ring}] [expr {$channel_tap + $half_ring}] $draw::tap_cross 0

    # capacitor stripes between blocks, clear of the spines. Under the gate
    # line's track, a metal1 plate shields the output line's capacitor.
    set stripes [lindex $cap_stack 1]
    foreach kind {gate output ramp} {
        set place [dict get $compartments $kind]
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

    # ---------------------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------------------

    set places $pins
    dict set risers iramp $iramp_x
    foreach {kind net} [list gate $line output [dict get $outputs gate] ramp [dict get $cascode gate] \
                             iramp [dict get $cascode drain]] {
        set x [dict get $risers $kind]
        dict set places $net [list metal2 [expr {$x - $half_track}] [expr {$height - $pin_length}] \
                                  [expr {$x + $half_track}] $height]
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
    load $cell
    foreach part [cellname list children $cell] {
        load $part
        save $part
    }
    load $cell
    save $cell
    gds write $cell
}
