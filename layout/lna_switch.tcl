# ----------------------------------------------------------------------------
# lna_switch.tcl    Cascode gate driver for power switching
# ----------------------------------------------------------------------------

namespace eval switch {
    namespace import ::lna::snap ::lna::rect ::lna::stack ::lna::tap ::lna::probe
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Every device is one generator of 2 um fingers on a common column grid.
# Odd columns carry the rails and even columns the outputs, so the driver's
# drains are its inner columns and cas sees the least junction.
set finger 2.0
set length 0.13

set p_parameters [list w $finger l $length guard 0 topc 1 botc 0 conn_gates 1 viagate 0]
set n_parameters [list w $finger l $length guard 0 topc 0 botc 1 conn_gates 1 viagate 0]

set input_p_fingers   5
set input_n_fingers   2
set driver_p_fingers 32
set driver_n_fingers 12

# first contact columns and the two gate risers
set input_first   0
set driver_first  9
set drive_column  7
set vctrl_column -2

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

lna::place sg13_lv_pmos mp1 0 0 [concat $p_parameters nf $input_p_fingers]
lassign [lna::terminal mp1 D0] x0 p_y
set pitch [switch::snap [expr {[lindex [lna::terminal mp1 S1] 0] - $x0}]]
set p_gate [lindex [lna::terminal mp1 G] 1]

proc column {k} {
    return [switch::snap [expr {$::x0 + $k * $::pitch}]]
}

lna::place sg13_lv_pmos mp2 [column $driver_first] $p_y [concat $p_parameters nf $driver_p_fingers]

# vertical bands from the PMOS row down
set ntap_top    [switch::snap [expr {$p_gate + 0.75}]]
set ntap_bottom [switch::snap [expr {$p_y - $finger / 2 - 0.6}]]
set ptap_top    [switch::snap [expr {$ntap_bottom - 1.4}]]
set n_y         [switch::snap [expr {$ptap_top - $finger / 2 - 0.8}]]

lna::place sg13_lv_nmos mn1 [column $input_first] $n_y [concat $n_parameters nf $input_n_fingers]
lna::place sg13_lv_nmos mn2 [column $driver_first] $n_y [concat $n_parameters nf $driver_n_fingers]
set n_gate [lindex [lna::terminal mn1 G] 1]
set ptap_bottom [switch::snap [expr {$n_gate - 0.75}]]

set ring_left  [switch::snap [expr {[column $vctrl_column] - 0.8}]]
set ring_right [switch::snap [expr {[column [expr {$driver_first + $driver_p_fingers}]] + 0.8}]]

# cas and drive share the channel between the rows
set channel_bottom [switch::snap [expr {$ptap_top - 0.1}]]
set channel_top    [switch::snap [expr {$ntap_bottom + 0.1}]]

# ----------------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------------

# n-well with its tie ring from the kit's procedure, on vdd
box $ring_left $ntap_bottom $ring_right $ntap_top
sg13g2::nwell_draw

# substrate ring around the NMOS row, on vss
set band 0.2
switch::tap $ring_left [expr {$ptap_bottom - $band}] $ring_right [expr {$ptap_bottom + $band}]
switch::tap $ring_left [expr {$ptap_top - $band}] $ring_right [expr {$ptap_top + $band}]
switch::tap [expr {$ring_left - $band}] [expr {$ptap_bottom - $band}] \
    [expr {$ring_left + $band}] [expr {$ptap_top + $band}]
switch::tap [expr {$ring_right - $band}] [expr {$ptap_bottom - $band}] \
    [expr {$ring_right + $band}] [expr {$ptap_top + $band}]

# rails over the ties
switch::rect metal3 $ring_left [expr {$ntap_top - 0.3}] $ring_right [expr {$ntap_top + 0.3}]
switch::rect metal3 $ring_left [expr {$ptap_bottom - 0.3}] $ring_right [expr {$ptap_bottom + 0.3}]

# ----------------------------------------------------------------------------
# Source and drain columns
# ----------------------------------------------------------------------------

# source columns to their rail and tie ring, drain columns into the channel
proc rail_column {x y rail} {
    switch::rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] \
        [expr {$rail + ($rail > $y ? 0.3 : -0.3)}]
    switch::rect metal1 [expr {$x - 0.15}] [expr {$rail - 0.15}] [expr {$x + 0.15}] [expr {$rail + 0.15}]
    switch::stack 1 3 [expr {$x - 0.1}] [expr {$rail - 0.1}] [expr {$x + 0.1}] [expr {$rail + 0.1}] 0 0.14
}

proc channel_column {x y} {
    set low  [expr {$::channel_bottom + 0.1}]
    set high [expr {$::channel_top - 0.1}]
    switch::rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y > $high ? $low : $high}]
    switch::stack 2 3 [expr {$x - 0.1}] [expr {$low + 0.06}] [expr {$x + 0.1}] [expr {$high - 0.06}] 0 0.06
}

foreach {first fingers y rail} [list \
        $input_first  $input_p_fingers  $p_y $ntap_top \
        $driver_first $driver_p_fingers $p_y $ntap_top \
        $input_first  $input_n_fingers  $n_y $ptap_bottom \
        $driver_first $driver_n_fingers $n_y $ptap_bottom] {
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [column [expr {$first + $j}]]
        if {($first + $j) % 2} {
            rail_column $x $y $rail
        } else {
            channel_column $x $y
        }
    }
}

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

# drive from the input inverter to its Metal4 riser
set drive_x [column $drive_column]
switch::rect metal3 [expr {[column $input_first] - 0.15}] $channel_bottom \
    [expr {$drive_x + 0.3}] $channel_top

# cas strap on Metal3 and Metal4 from the driver's first drain to the right
# edge. Each drain column lands with three Via2 cuts and the two layers are
# joined by a full Via3 array, which keeps every drain within about 1 ohm of
# the pin even with the high-corner via resistance.
set cas_left [switch::snap [expr {[column $driver_first] - 0.15}]]
switch::stack 3 4 [expr {$cas_left + 0.06}] [expr {$channel_bottom + 0.06}] \
    [expr {$ring_right + 0.24}] [expr {$channel_top - 0.06}]

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# gate bars out to the vctrl and drive risers
proc gate_riser {x bars} {
    foreach {bar_x bar_y} $bars {
        switch::rect metal1 [expr {$x - 0.15}] [expr {$bar_y - 0.08}] $bar_x [expr {$bar_y + 0.08}]
        switch::stack 1 4 [expr {$x - 0.1}] [expr {$bar_y - 0.15}] [expr {$x + 0.1}] [expr {$bar_y + 0.15}] 0.08 0.06
    }
}

set vctrl_x [column $vctrl_column]
gate_riser $vctrl_x [list [column $input_first] $p_gate [column $input_first] $n_gate]
gate_riser $drive_x [list [column $driver_first] $p_gate [column $driver_first] $n_gate]
switch::stack 3 4 [expr {$drive_x - 0.1}] [expr {$channel_bottom + 0.2}] \
    [expr {$drive_x + 0.1}] [expr {$channel_top - 0.2}]

foreach x [list $vctrl_x $drive_x] {
    switch::rect metal4 [expr {$x - 0.18}] [expr {$n_gate - 0.21}] [expr {$x + 0.18}] [expr {$p_gate + 0.21}]
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

lna::pin vctrl metal4 [expr {$vctrl_x - 0.18}] $channel_bottom [expr {$vctrl_x + 0.18}] $channel_top
lna::pin cas metal4 [expr {$ring_right - 0.3}] $channel_bottom [expr {$ring_right + 0.3}] $channel_top
lna::pin vdd metal3 $ring_left [expr {$ntap_top - 0.3}] $ring_right [expr {$ntap_top + 0.3}]
lna::pin vss metal3 $ring_left [expr {$ptap_bottom - 0.3}] $ring_right [expr {$ptap_bottom + 0.3}]
