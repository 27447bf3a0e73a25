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
