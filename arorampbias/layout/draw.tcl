# ---------------------------------------------------------------------------
# draw.tcl : Magic drawing procs shared by the cell writers
# ---------------------------------------------------------------------------

namespace eval draw {
    # Rules as Magic's sky130A tech file names them, x.1b as the kit's KLayout deck
    variable grid      0.005  ;# um, manufacturing grid (x.1b; gridlimit 5 of the tech file)
    variable size_step 0.01   ;# um, two grid steps, so that half of a size stays on the grid
    variable via_cut   0.26   ;# um, Magic's via1 contact: 0.15 cut, 0.055 enclosure each side (via.1a + 2 * via.4a)
    variable via_pad   0.32   ;# um, via1 contact and 0.03 metal around it (via.5a - via.4a, met2.5 - met2.4)
    variable cut_half  0.085  ;# um, half of a licon or mcon row 0.17 wide (licon.1, mcon.1)
    variable tap_width 0.41   ;# um, licon row 0.17 wide and 0.12 p-tap beyond each side (licon.1, licon.7)
    variable tap_inset 0.12   ;# um, chosen p-tap beyond a licon row's ends, the 0.12 at its sides (licon.7)
    variable tap_cross 0.61   ;# um, chosen; leaves 0.32 to a crossing row, over licon.2 0.17 and mcon.2 0.19
    variable clear     0.5    ;# um, chosen margin about each cell outline, over diff/tap.3 0.27 and met1.3b 0.28
    variable search    30     ;# halvings of a roof search at most, a guard; 12 bring 30 um to a size step
}

# ---------------------------------------------------------------------------
# Coordinates
# ---------------------------------------------------------------------------

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::box_at {x0 y0 x1 y1} {
    set left   [snap [expr {min($x0, $x1)}]]
    set right  [snap [expr {max($x0, $x1)}]]
    set bottom [snap [expr {min($y0, $y1)}]]
    set top    [snap [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc draw::rect {layer x0 y0 x1 y1} {
    box_at $x0 $y0 $x1 $y1
    paint $layer
}

# Bounding box of one layer in the cell being edited, in um, or of the part
# of it within an area {x0 y0 x1 y1}; empty where there is none. An empty
# selection still has a box, so emptiness is told from the layers selected.
proc draw::find_box {layer {area {}}} {
    if {[llength $area]} {
        box_at {*}$area
    } else {
        # the whole cell and 1 um around it
        select top cell
        set outline [box values]
        box values [expr {[lindex $outline 0] - 1}]um [expr {[lindex $outline 1] - 1}]um \
                   [expr {[lindex $outline 2] + 1}]um [expr {[lindex $outline 3] + 1}]um
    }
    select clear
    select area $layer
    set layers [lindex [what -list] 0]
    set found  [select bbox]
    select clear
    if {![llength $layers] || [llength $found] != 4} {
        return {}
    }
    return [lmap value $found { string trimright $value um }]
}

proc draw::layer_box {layer {area {}}} {
    set found [find_box $layer $area]
    if {![llength $found]} {
        error "layer $layer not found in [cellname list self]"
    }
    return $found
}

# A y measured in a cell with its gate contacts on top, in a placed row
proc draw::row_y {origin flip value} {
    return [expr {$flip eq "v" ? $origin - $value : $origin + $value}]
}

# ---------------------------------------------------------------------------
# Contacts and wires
# ---------------------------------------------------------------------------

# via1 with square metal1 and metal2 pads around it
proc draw::via1 {x y} {
    variable via_pad
    variable via_cut
    set pad [expr {$via_pad / 2.0}]
    set cut [expr {$via_cut / 2.0}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via1   [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Gate contact row up or down to a via1 at via_y
proc draw::gate_via {x contact_y via_y} {
    variable via_pad
    set pad [expr {$via_pad / 2.0}]
    rect metal1 [expr {$x - $pad}] $contact_y [expr {$x + $pad}] $via_y
    via1 $x $via_y
}

proc draw::hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc draw::vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# ---------------------------------------------------------------------------
# Substrate taps
# ---------------------------------------------------------------------------

# One p-tap stripe with a licon row along its centre line, and with metal
# an mcon row and metal1 over it. The contact rows stop short of the ends by
# inset, so that the rows of two stripes that cross never merge.
proc draw::tap_stripe {x0 y0 x1 y1 inset {metal 1}} {
    variable cut_half
    set along_y [expr {abs($x1 - $x0) < abs($y1 - $y0)}]
    set layers [expr {$metal ? {psd locali metal1} : {psd locali}}]
    set cuts   [expr {$metal ? {psc viali} : {psc}}]
    foreach layer $layers {
        rect $layer $x0 $y0 $x1 $y1
    }
    if {$along_y} {
        set middle [expr {($x0 + $x1) / 2.0}]
        set box [list [expr {$middle - $cut_half}] [expr {min($y0, $y1) + $inset}] \
                      [expr {$middle + $cut_half}] [expr {max($y0, $y1) - $inset}]]
    } else {
        set middle [expr {($y0 + $y1) / 2.0}]
        set box [list [expr {min($x0, $x1) + $inset}] [expr {$middle - $cut_half}] \
                      [expr {max($x0, $x1) - $inset}] [expr {$middle + $cut_half}]]
    }
    foreach layer $cuts {
        rect $layer {*}$box
    }
}

# Closed ring of tap stripes, outer edges on the given box, and vertical
# dividers at the given x centres
proc draw::tap_ring {x0 y0 x1 y1 dividers} {
    variable tap_width
    variable tap_inset
    variable tap_cross
    set half [expr {$tap_width / 2.0}]
    tap_stripe $x0 $y0 $x1 [expr {$y0 + $tap_width}] $tap_inset
    tap_stripe $x0 [expr {$y1 - $tap_width}] $x1 $y1 $tap_inset
    tap_stripe $x0 $y0 [expr {$x0 + $tap_width}] $y1 $tap_cross
    tap_stripe [expr {$x1 - $tap_width}] $y0 $x1 $y1 $tap_cross
    foreach x $dividers {
        tap_stripe [expr {$x - $half}] $y0 [expr {$x + $half}] $y1 $tap_cross
    }
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

# A device cell drawn by the kit's generator, with the generator's
# properties kept so that Magic can still edit it as a parameterised cell
proc draw::device_cell {name device parameters} {
    if {[file exists $name.mag]} {
        error "$name.mag already exists in [pwd]; the writer starts from an empty folder"
    }
    load $name -silent
    set values [magic::gencell_defaults $device sky130 $parameters]
    set values [sky130::${device}_check $values]

    # The generators measure in internal units, as gencell runs them
    set saved [units]
    units internal
    sky130::${device}_draw $values
    units {*}$saved
    property library    sky130
    property gencell    $device
    property parameters $values
    return $name
}

# Generator parameters of a MOS device without guard ring, with or without
# gate contacts on top and at the bottom
proc draw::mos_parameters {w l nf top bottom} {
    return [list w $w l $l nf $nf m 1 guard 0 topc $top botc $bottom \
                 viasrc 100 viadrn 100 viagate 100 full_metal 0]
}

# Contact centres of a MOS device cell, n- or p-channel, measured from what
# the generator drew. Source and drain contacts alternate from the left. The
# gate metal is that of a cell with its gate contacts on top.
#
# Under a length that the kit sets, the generator staggers the gate contacts
# of a cell of several fingers, the first finger's below the strip. Then join
# holds a poly bar across the finger ends above the strip, which ties every
# gate to the contacts on top, and a metal1 bar over the contacts below,
# which alone are under the least metal1 area. Otherwise join is empty.
proc draw::measure {cell nf} {
    variable cut_half
    load $cell
    select top cell
    set outline [lmap value [box values] { string trimright $value um }]
    lassign $outline left floor right ceiling

    # diffusion contacts of one channel type
    set held [dict create]
    foreach layer {ndc pdc} {
        set found [find_box $layer]
        if {[llength $found]} {
            dict set held $layer $found
        }
    }
    switch [dict size $held] {
        0 { error "$cell holds no diffusion contact, neither ndc nor pdc" }
        2 { error "$cell holds both ndc and pdc, so it is no single MOS device" }
    }
    set contacts [lindex [dict values $held] 0]
    set metal    [layer_box metal1]

    # contact columns and fingers
    set first [expr {[lindex $contacts 0] + $cut_half}]
    set last  [expr {[lindex $contacts 2] - $cut_half}]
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
    set gates     [layer_box pc [list $left $middle $right $ceiling]]
    set enclosure [expr {[lindex $metal 3] - [lindex $gates 3]}]

    # staggered gate contacts, where the first finger has none above
    set join {}
    if {[lindex $gates 0] > [lindex $fingers 0]} {
        set edge  [expr {$top + [dict get $sky130::ruleset diff_surround]}]
        set low   [expr {$edge + [dict get $sky130::ruleset diff_poly_space]}]
        set high  [expr {[lindex $gates 3] + [dict get $sky130::ruleset poly_surround]}]
        set ends  [layer_box poly [list $left $edge $right $low]]
        set below [layer_box pc [list $left $floor $right $middle]]
        lassign $ends x0 - x1
        lappend join [list poly $x0 $low $x1 $high] \
                     [list metal1 $x0 [expr {[lindex $below 1] - $enclosure}] $x1 \
                                      [expr {[lindex $below 3] + $enclosure}]]
    }
    return [dict create outline $outline columns $columns fingers $fingers \
                strip_bottom $bottom strip_top $top strip_middle $middle \
                gate_top [expr {[lindex $gates 3] - $cut_half}] \
                gate_bottom [expr {[lindex $gates 1] + $cut_half}] \
                gate_end [lindex $gates 2] \
                gate_metal_bottom [expr {[lindex $gates 1] - $enclosure}] \
                gate_metal_top [lindex $metal 3] join $join]
}

# Bars of a placed cell with staggered gate contacts
proc draw::join_gates {shape x origin flip} {
    foreach bar [dict get $shape join] {
        lassign $bar layer x0 y0 x1 y1
        rect $layer [expr {$x + $x0}] [row_y $origin $flip $y0] [expr {$x + $x1}] [row_y $origin $flip $y1]
    }
}

# Fingers of equal width for a total width, no taller than room. Widths are
# whole size steps, so that the generator's half widths stay on the grid.
proc draw::fingers_for {total room} {
    variable size_step
    set count [expr {max(1, int(ceil($total / $room)))}]
    set width [expr {round($total / $count / $size_step) * $size_step}]
    while {$width > $room + 1e-9} {
        incr count
        set width [expr {round($total / $count / $size_step) * $size_step}]
    }
    return [list $count $width]
}

# A measured cell with its height and the top of its outline, which the
# generator centres on the origin
proc draw::heights {shape} {
    set top [lindex [dict get $shape outline] 3]
    return [dict merge $shape [dict create height [expr {2.0 * $top}] top $top]]
}

proc draw::span {shape} {
    lassign [dict get $shape outline] left bottom right top
    return [expr {$right - $left}]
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
proc draw::stack {count height gap depth floor roof band} {
    variable clear
    variable tap_width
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
            set y [expr {$y + [block_height $kind $height $gap] + 2.0 * $clear + $tap_width}]
        }
        set slack [expr {$roof - ($y - $clear - $tap_width)}]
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

proc draw::block_height {kind height gap} {
    return [expr {$kind eq "pair" ? 2.0 * $height + $gap : $height}]
}

proc draw::zone {kind start height gap depth} {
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
proc draw::widen {layout height gap depth band reach floor roof space} {
    variable tap_width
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

    set half [expr {$tap_width / 2.0}]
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
proc draw::rows_under {roof height gap depth floor band} {
    set count [expr {int(($roof - $floor) / $height) + 1}]
    while {$count > 0 && ![llength [stack $count $height $gap $depth $floor $roof $band]]} {
        incr count -1
    }
    return $count
}

# Lowest roof from low to high under which count rows stack, on the size
# step, or nothing. More room never undoes a stack, so halving works.
proc draw::roof_for {count height gap depth floor band low high} {
    variable search
    variable size_step
    if {![llength [stack $count $height $gap $depth $floor $high $band]]} {
        return ""
    }
    for {set i 0} {$i < $search && $high - $low > $size_step} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[llength [stack $count $height $gap $depth $floor $middle $band]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {ceil($high / $size_step - 1e-6) * $size_step}]
}

# Rows of a stack: cell origin y, flip, y of the tap that the source and
# drain side faces, the gate bar and the block. A flipped row has its gate
# contacts below.
proc draw::stack_rows {layout shape gap floor roof} {
    variable tap_width
    lassign $layout blocks taps
    set half_tap [expr {$tap_width / 2.0}]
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

# Rough area of a cell of the given height with each capacitor of totals
# fingers spread over count rows, and other as the width of all the rest
proc draw::area {height count totals single step other} {
    set width $other
    foreach total $totals {
        set width [expr {$width + $single + (ceil(double($total) / $count) - 1) * $step}]
    }
    return [expr {$height * $width}]
}

# ---------------------------------------------------------------------------
# Placement and ports
# ---------------------------------------------------------------------------

proc draw::edit_cell {name} {
    if {[file exists $name.mag]} {
        error "$name.mag already exists in [pwd]; the writer starts from an empty folder"
    }
    load $name -silent

    # Move the box and the selection into the new cell; both stay with the
    # cell last measured otherwise, and paint and port commands then fail.
    box values 0 0 0 0
    select top cell
    select clear
}

# Place a cell with its origin at (x, y)
proc draw::place {cell instance x y orientation} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um $orientation
    identify $instance
}

# A labelled port. Magic's port command works on the selection when there
# is one, and it fails when called by its qualified name ::port.
proc draw::pin {name layer x0 y0 x1 y1 index} {
    select clear
    box_at $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# The cell, each of its subcells and the GDS
proc draw::write {cell} {
    load $cell
    foreach part [cellname list children $cell] {
        load $part
        save $part
    }
    load $cell
    save $cell
    gds write $cell
}
