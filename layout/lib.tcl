# ----------------------------------------------------------------------------
# lib.tcl    Placement, wiring and pin procedures for the core
# ----------------------------------------------------------------------------
# Coordinates are in microns. Every procedure works on the cell being edited.

namespace eval lna {
    variable origins
    array set origins {}
    namespace export snap rect stack tap probe
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Place one kit generator with its bounding box's lower-left corner at x y.
# Returns the bounding box {x1 y1 x2 y2} of the placed instance.
proc lna::device {kind name x y parameters} {
    variable origins
    set parent [cellname list self]

    # Magic refuses a generator on top of an identical instance and says
    # nothing, so each is generated at its own place and then looked for
    box $x $y $x $y
    magic::gencell sg13g2::$kind $name {*}$parameters
    box -9999 -9999 -9999 -9999
    select cell $name
    if {[lindex [box values] 0] == -9999} {
        error "the generator placed no instance $name"
    }
    move to $x $y
    set placed [box values]

    # offset from the generated cell's own origin to this cell
    set child [instance list celldef $name]
    load $child
    select top cell
    set own [box values]
    load $parent
    set origins($name) [list [expr {[lindex $placed 0] - [lindex $own 0]}] \
                             [expr {[lindex $placed 1] - [lindex $own 1]}] $child]
    select clear
    return $placed
}

# Position {x y} of a generator's label (D0, S1, G, B ...) in this cell.
# Fails when the label is not there, so a renamed terminal cannot go unnoticed.
proc lna::terminal {name label} {
    variable origins
    lassign $origins($name) dx dy child
    set parent [cellname list self]
    load $child
    box -9999 -9999 -9999 -9999
    findlabel $label
    set found [box values]
    load $parent
    if {[lindex $found 0] == -9999} {
        error "device $name has no label $label"
    }
    return [list [expr {[lindex $found 0] + $dx}] [expr {[lindex $found 1] + $dy}]]
}

# Generator with its first contact column at x and its diffusion centre at y
proc lna::place {kind name x y parameters} {
    set first [expr {[dict get $parameters nf] > 1 ? "D0" : "D"}]
    lassign [lindex [probe $kind $parameters $first] 0] dx dy
    device $kind $name [snap [expr {$x - $dx}]] [snap [expr {$y - $dy}]] $parameters
}

# Offsets of a generator's labels from its placed corner, read from a probe
# instance that is deleted again
proc lna::probe {kind parameters labels} {
    device $kind probe 0 0 $parameters
    set offsets {}
    foreach label $labels {
        lappend offsets [terminal probe $label]
    }
    select cell probe
    delete
    return $offsets
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

proc lna::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Rectangle on the 5 nm grid, corners in any order
proc lna::rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Via stack from metal 'from' to metal 'to' over a cut rectangle. Every metal
# is grown by 'grow_x' and 'grow_y' around the cuts, because Magic leaves
# only 5 nm of metal beyond a cut, which misses the 50 nm end cap of Via1 to
# Via4.
proc lna::stack {from to x1 y1 x2 y2 {grow_x 0.06} {grow_y 0.06}} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] \
                         [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Substrate tie strip from the kit's own procedure, with its Metal1 squared
# off so that strips meeting at a corner leave no notch
proc lna::tap {x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    sg13g2::subconn_draw
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Via stack over a rectangle from metal 'from' to metal 'to' (1 to 5)
proc lna::vias {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        box $x1 $y1 $x2 $y2
        paint metal$level
        paint via$level
        paint metal[expr {$level + 1}]
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Port label on metal of the top cell; the metal is painted under it
proc lna::pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc lna::write {cell folder} {
    file mkdir $folder
    select top cell
    cellname rename $cell $cell
    save $folder/$cell.mag
    gds write $folder/$cell.gds
}

# ----------------------------------------------------------------------------
# Macro assembly
# ----------------------------------------------------------------------------

# Instance of a finished cell with its bounding box's lower-left corner at
# x y. Orientation as Magic's getcell takes it (0, 90 clockwise, 270, h ...).
# Returns the bounding box of the placed instance.
proc lna::child {cell name x y {orientation 0}} {
    variable placements
    set parent [cellname list self]
    load $cell
    select top cell
    set own [box values]
    select clear
    load $parent
    box $x $y $x $y
    getcell $cell $orientation
    identify $name
    move to $x $y
    set placed [box values]
    set placements($name) [list $cell $own $placed $orientation]
    select clear
    return $placed
}

# Centre {x y} of a label of a placed instance, in this cell
proc lna::pin_of {name label} {
    variable placements
    lassign $placements($name) cell own placed orientation
    return [label_at $cell $orientation [lindex $placed 0] [lindex $placed 1] $label]
}

# Centre {x y} of a cell's label if the cell were placed with its bounding
# box's lower-left corner at x y
proc lna::label_at {cell orientation x0 y0 label} {
    set parent [cellname list self]
    load $cell
    select top cell
    set own [box values]
    box -9999 -9999 -9999 -9999
    findlabel $label
    set found [box values]
    select clear
    load $parent
    if {[lindex $found 0] == -9999} {
        error "cell $cell has no label $label"
    }
    lassign $own ox1 oy1 ox2 oy2
    set u [expr {([lindex $found 0] + [lindex $found 2]) / 2.0 - $ox1}]
    set v [expr {([lindex $found 1] + [lindex $found 3]) / 2.0 - $oy1}]
    set width  [expr {$ox2 - $ox1}]
    set height [expr {$oy2 - $oy1}]
    switch -- $orientation {
        0   { set x $u;                    set y $v }
        90  { set x $v;                    set y [expr {$width - $u}] }
        180 { set x [expr {$width - $u}];  set y [expr {$height - $v}] }
        270 { set x [expr {$height - $v}]; set y $u }
        h   { set x [expr {$width - $u}];  set y $v }
        v   { set x $u;                    set y [expr {$height - $v}] }
        default { error "orientation $orientation is not handled" }
    }
    return [list [snap [expr {$x0 + $x}]] [snap [expr {$y0 + $y}]]]
}

# Plain label on metal, with no port
proc lna::tag {name layer x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

# Cell of marker rectangles that Magic cannot paint, such as EXTBlock. A
# small GDS file is written here and read back read-only, so that Magic
# copies its layers unchanged into the GDS that it writes. Rectangles are
# {x1 y1 x2 y2} in microns on the 1 nm database grid.
proc lna::gds_record {type data} {
    return [binary format S [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc lna::gds_string {value} {
    if {[string length $value] % 2} { append value \0 }
    return $value
}

proc lna::marker_cell {name layer datatype rectangles folder} {
    set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set body [gds_record 0002 [binary format S 600]]
    append body [gds_record 0102 $stamp] [gds_record 0206 [gds_string $name]]
    # database unit of 1 nm, user unit of 1 um
    append body [gds_record 0305 [binary format H32 3e4189374bc6a7ef3944b82fa09b5a51]]
    append body [gds_record 0502 $stamp] [gds_record 0606 [gds_string $name]]
    foreach rectangle $rectangles {
        lassign [lmap value $rectangle {expr {int(round($value * 1000))}}] x1 y1 x2 y2
        append body [gds_record 0800 ""] [gds_record 0d02 [binary format S $layer]] \
            [gds_record 0e02 [binary format S $datatype]] \
            [gds_record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] \
            [gds_record 1100 ""]
    }
    append body [gds_record 0700 ""] [gds_record 0400 ""]
    set path [file join $folder $name.gds]
    set file [open $path wb]
    puts -nonewline $file $body
    close $file

    set parent [cellname list self]
    gds readonly true
    gds read $path
    gds readonly false
    load $parent
    return $name
}
