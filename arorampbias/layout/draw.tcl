# ---------------------------------------------------------------------------
# draw.tcl : Magic drawing procs shared by the cell writers
# ---------------------------------------------------------------------------

namespace eval draw {
    variable grid      0.005
    variable via_pad   0.32
    variable via_cut   0.26
    variable tap_width 0.41
    variable tap_inset 0.12
    variable tap_cross 0.61
    variable cut_half  0.085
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
# of it within an area {x0 y0 x1 y1}. An empty selection still has a box,
# so emptiness is told from the layers selected.
proc draw::layer_box {layer {area {}}} {
    if {[llength $area]} {
        box_at {*}$area
    } else {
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
        error "layer $layer not found in [cellname list self]"
    }
    return [lmap value $found { string trimright $value um }]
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
# Devices and cells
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

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# A labelled port. Magic's port command works on the selection when there
# is one, and it fails when called by its qualified name ::port.
proc draw::pin {name layer x0 y0 x1 y1 index} {
    select clear
    box_at $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
