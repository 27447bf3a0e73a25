# ----------------------------------------------------------------------------
# lna_trim_dac.tcl    Trim DAC mirror array, reference and bit switches
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Unit counts
# ----------------------------------------------------------------------------

# units on each output as in the schematic, bit 3 first
set base_units    15
set bit_units     {8 4 2 1}
set diode_units   2

# the reference diode has N0 + 5 fingers and gives 4 of them to the
# mirror, so I_unit is 2.0 uA and code 5 gives 40 uA
set reference_fingers [expr {$base_units + 5}]
set mirror_fingers    4
set array_columns 8

namespace eval dac {
    namespace import ::lna::snap ::lna::rect
    variable offsets
    array set offsets {}
}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

# Via stack centred on x y. Every cut gets 0.055 um of metal on all sides,
# and a metal between two vias is padded to 0.3 x 0.5 um for the area rule.
proc dac::stack {from to x y} {
    lna::vias $from $to [dac::snap [expr {$x - 0.15}]] [dac::snap [expr {$y - 0.15}]] \
                        [dac::snap [expr {$x + 0.15}]] [dac::snap [expr {$y + 0.15}]]
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        dac::rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] \
                              [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# Substrate or well tie over a diffusion rectangle (0.3 um across at least)
proc dac::tap {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        set diffusion nsd
        set contact   nsc
    } else {
        set diffusion psd
        set contact   psc
    }
    dac::rect $diffusion $x1 $y1 $x2 $y2
    dac::rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] \
                       [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    dac::rect metal1 $x1 $y1 $x2 $y2
}

# Terminal of a placed device, relative to its lower-left corner, looked up
# once for each kind. The kind must name the device as well as its sizes,
# because the n- and p-channel pass devices share w and l.
proc dac::terminal {kind name box label} {
    variable offsets
    set key "$kind,$label"
    if {![info exists offsets($key)]} {
        lassign [lna::terminal $name $label] x y
        set offsets($key) [list [expr {$x - [lindex $box 0]}] [expr {$y - [lindex $box 1]}]]
    }
    return $offsets($key)
}

# ----------------------------------------------------------------------------
# Common-centroid assignment
# ----------------------------------------------------------------------------

# Grid of groups {name count ...}, point symmetric about its centre, as a
# list of rows from the bottom. Pairs of places are dealt from the centre
# outwards in proportion to the counts, so that every group spreads over the
# whole grid. The odd units of two groups share the pair nearest the centre,
# and places left over are empty ("") for dummies.
proc dac::centroid {groups columns} {
    set total 0
    set singles {}
    foreach {name count} $groups {
        incr total $count
        set need($name) [expr {$count / 2}]
        set dealt($name) 0
        if {$count % 2} {lappend singles $name}
    }
    set rows  [expr {($total + $columns - 1) / $columns}]
    set cells [expr {$rows * $columns}]
    if {[llength $singles] % 2 && $cells % 2 == 0} {
        error "odd unit count [llength $singles] needs an odd number of rows and columns"
    }

    # places in pairs, nearest the centre first
    set centre_row    [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set index  [expr {$row * $columns + $column}]
            set mirror [expr {$cells - 1 - $index}]
            if {$index > $mirror} continue
            set distance [expr {($row - $centre_row) ** 2 + ($column - $centre_column) ** 2}]
            lappend places [list $distance $index $mirror]
        }
    }
    set places [lsort -real -index 0 [lsort -integer -index 1 $places]]

    for {set index 0} {$index < $cells} {incr index} {set grid($index) ""}
    foreach place $places {
        lassign $place distance index mirror
        if {$index == $mirror} {
            if {[llength $singles]} {
                set grid($index) [lindex $singles 0]
                set singles [lrange $singles 1 end]
            }
            continue
        }
        if {[llength $singles] >= 2} {
            set grid($index)  [lindex $singles 0]
            set grid($mirror) [lindex $singles 1]
            set singles [lrange $singles 2 end]
            continue
        }
        set best ""
        foreach {name count} $groups {
            if {$dealt($name) >= $need($name)} continue
            set share [expr {($dealt($name) + 0.5) / $need($name)}]
            if {$best eq "" || $share < $best_share} {
                set best $name
                set best_share $share
            }
        }
        if {$best ne ""} {
            set grid($index)  $best
            set grid($mirror) $best
            incr dealt($best)
        }
    }

    set plan {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line $grid([expr {$row * $columns + $column}])
        }
        lappend plan $line
    }
    return $plan
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Magic refuses to place a generator on an identical one, and every new
# generator appears at the origin before it is moved, so no device may have
# its lower-left corner at 0 0.
set low_x      3.0
set low_y      1.0
set high_x     3.0
set high_y     22.0
set switch_x   47.0
set switch_y   0.1
set array_x    1.0
set array_y    32.0

# vertical metal4 connectors of the reference group and buses of the array
set connector_x  {ref_mid 1.2 mirror_mid 2.0 iref 2.8}
set bus_x        {ib1 30.0 ib2 31.0 pbias 41.0}
set bus_width    0.4

proc dac::bus {x y1 y2} {
    global bus_width
    dac::rect metal4 [expr {$x - $bus_width / 2}] $y1 [expr {$x + $bus_width / 2}] $y2
}

# ----------------------------------------------------------------------------
# Mirror array
# ----------------------------------------------------------------------------

# groups of units: name, count, gate net, drain net
set groups [list diode $diode_units pbias pbias]
foreach output {ib1 ib2} {
    lappend groups ${output}_base $base_units pbias $output
}
foreach bit {3 2 1 0} count $bit_units {
    foreach output {ib1 ib2} {
        lappend groups ${output}_bit$bit $count gate$bit $output
    }
}
set counts {}
foreach {name count gate drain} $groups {
    lappend counts $name $count
    set unit_gate($name)  $gate
    set unit_drain($name) $drain
}
set plan [dac::centroid $counts $array_columns]
set array_rows [llength $plan]
foreach line [lreverse $plan] {
    puts "array: [join [lmap name $line {format %-9s $name}] { }]"
}

# unit: rail device T (4u/2u) and cascode C (16u/0.5u as four 4u fingers)
set rail_device    {w 4 l 2   nf 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set cascode_device {w 4 l 0.5 nf 4 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1}

# Offsets overlap the implant of T and C by 0.05 um, since each generator
# draws its own pSD and a gap under 0.31 um between them fails pSD.b.
set cascode_offset 2.99
set unit_pitch     7.12
set row_pitch      5.2

# tracks on metal3 over each row, above the row's lower edge
array set track {
    ib1   1.25
    ib2   1.785
    pbias 2.32
    gate3 2.855
    gate2 3.39
    gate1 3.925
    gate0 4.46
}
set mid_height 0.55

proc dac::unit {name x y gate drain} {
    global rail_device cascode_device cascode_offset track mid_height

    set rail    [lna::device sg13_lv_pmos ${name}_t $x $y $rail_device]
    set cascode [lna::device sg13_lv_pmos ${name}_c [expr {$x + $cascode_offset}] $y $cascode_device]
    lassign [dac::terminal rail ${name}_t $rail D] rail_left
    lassign [dac::terminal rail ${name}_t $rail S] rail_right
    lassign [dac::terminal rail ${name}_t $rail G] rail_gate pad
    lassign [dac::terminal cascode ${name}_c $cascode D0] strip0
    lassign [dac::terminal cascode ${name}_c $cascode S1] strip1
    set strips {}
    for {set index 0} {$index < 5} {incr index} {
        lappend strips [expr {$x + $cascode_offset + $strip0 + $index * ($strip1 - $strip0)}]
    }
    set rail_left  [expr {$x + $rail_left}]
    set rail_right [expr {$x + $rail_right}]
    set rail_gate  [expr {$x + $rail_gate}]
    set pad        [expr {$y + $pad}]

    # gates of T and C
    dac::rect metal1 [expr {$rail_gate + 0.8}] [expr {$pad - 0.08}] \
                     [expr {[lindex $strips 0] + 0.2}] [expr {$pad + 0.08}]

    # dummy: every terminal on the rail
    if {$gate eq ""} {
        foreach strip [concat $rail_left $rail_right $strips] {
            dac::rect metal1 [expr {$strip - 0.13}] [expr {$y - 0.2}] [expr {$strip + 0.13}] [expr {$y + 0.5}]
        }
        dac::rect metal1 [expr {$rail_left - 0.13}] [expr {$pad - 0.53}] [expr {$rail_left + 0.34}] [expr {$pad + 0.08}]
        return
    }

    # source of T on the rail
    dac::rect metal1 [expr {$rail_left - 0.13}] [expr {$y - 0.2}] [expr {$rail_left + 0.13}] [expr {$y + 0.5}]

    # private node between T and C
    set middle [expr {$y + $mid_height}]
    foreach strip [list $rail_right [lindex $strips 0] [lindex $strips 2] [lindex $strips 4]] {
        dac::stack 1 2 $strip $middle
    }
    dac::rect metal2 [expr {$rail_right - 0.15}] [expr {$middle - 0.15}] \
                     [expr {[lindex $strips 4] + 0.15}] [expr {$middle + 0.15}]

    # drain of C
    foreach strip [list [lindex $strips 1] [lindex $strips 3]] {
        dac::stack 1 3 $strip [expr {$y + $track($drain)}]
    }

    # Gate to its track. The via sits over the gate, 0.07 um below the pad's
    # centre, to keep 0.18 um of metal1 from the well tie above.
    set top    [expr {$pad - 0.07}]
    set target [expr {$y + $track($gate)}]
    dac::stack 1 2 $rail_gate $top
    dac::rect metal2 [expr {$rail_gate - 0.15}] [expr {min($top, $target) - 0.25}] \
                     [expr {$rail_gate + 0.15}] [expr {max($top, $target) + 0.25}]
    dac::stack 2 3 $rail_gate $target
}

# units, with a ring of dummies
set array_width [expr {($array_columns + 2) * $unit_pitch}]
for {set row 0} {$row < $array_rows + 2} {incr row} {
    for {set column 0} {$column < $array_columns + 2} {incr column} {
        set name ""
        if {$row > 0 && $row <= $array_rows && $column > 0 && $column <= $array_columns} {
            set name [lindex $plan [expr {$row - 1}] [expr {$column - 1}]]
        }
        set x [expr {$array_x + $column * $unit_pitch}]
        set y [expr {$array_y + $row * $row_pitch}]
        if {$name eq ""} {
            dac::unit unit_${row}_$column $x $y "" ""
        } else {
            dac::unit unit_${row}_$column $x $y $unit_gate($name) $unit_drain($name)
        }
    }
}

# well ties between the rows, joined at both ends
set tie_left  [expr {$array_x - 0.4}]
set tie_right [expr {$array_x + $array_width + 0.61}]
set array_top [expr {$array_y + ($array_rows + 2) * $row_pitch}]
for {set row 0} {$row <= $array_rows + 2} {incr row} {
    set y [expr {$array_y + $row * $row_pitch}]
    dac::tap n $tie_left [expr {$y - 0.35}] $tie_right [expr {$y - 0.05}]
}
dac::rect metal1 $tie_left [expr {$array_y - 0.35}] [expr {$tie_left + 0.3}] [expr {$array_top - 0.05}]
dac::rect metal1 [expr {$tie_right - 0.3}] [expr {$array_y - 0.35}] $tie_right [expr {$array_top - 0.05}]
dac::rect nwell [expr {$tie_left - 0.31}] [expr {$array_y - 0.66}] \
                [expr {$tie_right + 0.31}] [expr {$array_top + 0.26}]

# tracks of the active rows
for {set row 1} {$row <= $array_rows} {incr row} {
    foreach net [array names track] {
        set y [expr {$array_y + $row * $row_pitch + $track($net)}]
        dac::rect metal3 [expr {$array_x + 0.3}] [expr {$y - 0.15}] \
                         [expr {$array_x + $array_width - 0.3}] [expr {$y + 0.15}]
    }
}
set first_row [expr {$array_y + $row_pitch}]
set last_row  [expr {$array_y + $array_rows * $row_pitch}]

# ----------------------------------------------------------------------------
# Reference and mirror, cascode devices
# ----------------------------------------------------------------------------

# XN_REF_HIGH and XN_MIRROR_HIGH interleaved in one row
set high_device {w 8 l 1 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set high_pitch  1.9
array set high_track {
    ref_mid    1.2
    mirror_mid 2.4
    pbias      4.8
    iref       7.5
}
set reference_plan [lindex [dac::centroid [list ref $reference_fingers mirror $mirror_fingers] \
    [expr {$reference_fingers + $mirror_fingers}]] 0]
puts "high: $reference_plan"
set high_devices [concat {""} $reference_plan {""}]

set high_count [llength $high_devices]
set high_right [expr {$high_x + ($high_count - 1) * $high_pitch + 1.68}]
set index -1
foreach name $high_devices {
    incr index
    set x    [expr {$high_x + $index * $high_pitch}]
    set box  [lna::device sg13_lv_nmos high_$index $x $high_y $high_device]
    set left  [expr {$x + [lindex [dac::terminal high high_$index $box D] 0]}]
    set right [expr {$x + [lindex [dac::terminal high high_$index $box S] 0]}]
    lassign [dac::terminal high high_$index $box G] gate gate_y
    set gate   [expr {$x + $gate}]
    set gate_y [expr {$high_y + $gate_y}]

    if {$name eq ""} {
        foreach strip [list $left $right] {
            dac::rect metal1 [expr {$strip - 0.13}] [expr {$high_y - 0.5}] [expr {$strip + 0.13}] [expr {$high_y + 0.5}]
        }
        dac::rect metal1 [expr {$left - 0.13}] [expr {$gate_y - 0.5}] [expr {$left + 0.35}] [expr {$gate_y + 0.08}]
        continue
    }
    if {$name eq "ref"} {
        set drain iref
        set source ref_mid
    } else {
        set drain pbias
        set source mirror_mid
    }
    dac::stack 1 3 $left  [expr {$high_y + $high_track($drain)}]
    dac::stack 1 3 $right [expr {$high_y + $high_track($source)}]
    dac::stack 1 2 $gate  $gate_y

    # a diode-connected finger also joins its drain to the gate line
    if {$drain eq "iref"} {
        dac::rect metal2 [expr {$left - 0.15}] [expr {$high_y + $high_track(iref)}] \
                         [expr {$left + 0.15}] $gate_y
    }
}

# gate line over the active fingers, tracks and substrate tie
dac::rect metal2 [expr {$high_x + $high_pitch}] [expr {$gate_y - 0.15}] \
                 [expr {$high_x + ($high_count - 2) * $high_pitch + 1.68}] [expr {$gate_y + 0.15}]
set track_end [expr {max([dict get $bus_x pbias] + 0.3, $high_x + ($high_count - 2) * $high_pitch + 1.68)}]
foreach net [array names high_track] {
    set y [expr {$high_y + $high_track($net)}]
    dac::rect metal3 0.9 [expr {$y - 0.15}] $track_end [expr {$y + 0.15}]
}
dac::tap p [expr {$high_x - 0.5}] [expr {$high_y - 0.5}] [expr {$high_right + 0.3}] [expr {$high_y - 0.2}]

# ----------------------------------------------------------------------------
# Reference and mirror, rail devices
# ----------------------------------------------------------------------------

# XN_REF_LOW and XN_MIRROR_LOW in common centroid over a
# grid of three columns, with a row of dummies above and below
set low_device  {w 1 l 8 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set low_columns 3
set low_pitch_x 11.0
set low_pitch_y 1.8
set low_plan    [dac::centroid [list ref $reference_fingers mirror $mirror_fingers] $low_columns]
set low_rows    [expr {[llength $low_plan] + 2}]
foreach line [lreverse $low_plan] {
    puts "low: $line"
}
set low_top   [expr {$low_y + $low_rows * $low_pitch_y}]
array set low_track [list \
    ref_mid    [expr {$low_top + 0.6}] \
    mirror_mid [expr {$low_top + 1.2}] \
    iref       [expr {$low_top + 1.8}]]

for {set column 0} {$column < $low_columns} {incr column} {
    set x [expr {$low_x + $column * $low_pitch_x}]
    set wire(ref_mid)    [expr {$x - 1.2}]
    set wire(mirror_mid) [expr {$x - 0.6}]
    set wire(iref)       [expr {$x + 4.34}]

    for {set row 0} {$row < $low_rows} {incr row} {
        set y    [expr {$low_y + $row * $low_pitch_y}]
        set name ""
        if {$row > 0 && $row < $low_rows - 1} {
            set name [lindex $low_plan [expr {$row - 1}] $column]
        }
        set box [lna::device sg13_lv_nmos low_${row}_$column $x $y $low_device]
        lassign [dac::terminal low low_${row}_$column $box D] left strip_y
        lassign [dac::terminal low low_${row}_$column $box S] right
        lassign [dac::terminal low low_${row}_$column $box G] gate gate_y
        set left    [expr {$x + $left}]
        set right   [expr {$x + $right}]
        set gate    [expr {$x + $gate}]
        set strip_y [expr {$y + $strip_y}]
        set gate_y  [expr {$y + $gate_y}]

        # source to the substrate tie on the right
        dac::rect metal1 [expr {$right - 0.13}] [expr {$strip_y - 0.13}] [expr {$x + 8.95}] [expr {$strip_y + 0.13}]

        if {$name eq ""} {
            dac::rect metal1 [expr {$left - 0.13}] [expr {$gate_y - 0.5}] [expr {$left + 0.35}] [expr {$gate_y + 0.08}]
            dac::rect metal1 [expr {$right - 0.33}] [expr {$gate_y - 0.5}] [expr {$right + 0.13}] [expr {$gate_y + 0.08}]
            continue
        }
        if {$name eq "ref"} {set net ref_mid} else {set net mirror_mid}
        dac::rect metal1 [expr {$wire($net) - 0.15}] [expr {$strip_y - 0.13}] [expr {$left + 0.13}] [expr {$strip_y + 0.13}]
        dac::stack 1 2 $wire($net) $strip_y
        dac::stack 1 2 $gate $gate_y
    }

    # lines up to the tracks above the grid
    set bottom [expr {$low_y + $low_pitch_y + 0.3}]
    foreach net {ref_mid mirror_mid iref} {
        dac::rect metal2 [expr {$wire($net) - 0.15}] $bottom [expr {$wire($net) + 0.15}] [expr {$low_track($net) + 0.15}]
        dac::stack 2 3 $wire($net) $low_track($net)
    }

    # substrate tie, joined to the bottom row and to the tie of the cascodes
    dac::tap p [expr {$x + 8.9}] [expr {$low_y - 0.3}] [expr {$x + 9.2}] $low_top
    dac::rect metal1 [expr {$x + 8.9}] [expr {$low_y - 0.9}] [expr {$x + 9.2}] [expr {$high_y - 0.2}]
}
set low_right [expr {$low_x + ($low_columns - 1) * $low_pitch_x + 9.2}]
foreach net {ref_mid mirror_mid iref} {
    dac::rect metal3 0.9 [expr {$low_track($net) - 0.15}] $low_right [expr {$low_track($net) + 0.15}]
}

# connectors between the two halves
foreach {net x} $connector_x {
    dac::stack 3 4 $x $low_track($net)
    dac::stack 3 4 $x [expr {$high_y + $high_track($net)}]
    dac::bus $x [expr {$low_track($net) - 0.2}] [expr {$high_y + $high_track($net) + 0.2}]
}

# ----------------------------------------------------------------------------
# Bit switches
# ----------------------------------------------------------------------------

# One slice for each bit, MSB on the left. Tracks below the n-channel row
# and between the rows carry the drains, the gates go up to tracks above
# their own row, and metal4 joins each slice's nets.
set slice_pitch 6.0
set nmos_row    2.7
set pmos_row    8.0
set small_device {nf 1 botc 0 viasrc 0 viadrn 0 viagate 0}
array set slice_track {
    below_pbias     0.9
    below_gate      1.5
    below_inverse   2.1
    between_trim    5.3
    between_pbias   6.1
    between_gate    6.7
    between_inverse 7.3
    above_trim      10.8
    above_inverse   11.4
}
array set slice_metal4 {
    trim    1.2
    inverse 3.2
    gate    5.5
}

proc dac::switch_device {kind label x y parameters} {
    set box [lna::device $kind $label $x $y $parameters]
    set result {}
    foreach terminal {D S G} {
        lassign [dac::terminal "$kind $parameters" $label $box $terminal] dx dy
        lappend result [expr {$x + $dx}] [expr {$y + $dy}]
    }
    return $result
}

# terminal to a metal3 track through a metal2 jumper
proc dac::jumper {x y target} {
    dac::stack 1 2 $x $y
    dac::rect metal2 [expr {$x - 0.15}] [expr {min($y, $target) - 0.25}] \
                     [expr {$x + 0.15}] [expr {max($y, $target) + 0.25}]
    dac::stack 2 3 $x $target
}

# gate pad raised by metal1 to a jumper above the device
proc dac::gate_up {x y top target} {
    dac::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] $top
    dac::jumper $x $top $target
}

set bits  {3 2 1 0}
set slice -1
foreach bit $bits {
    incr slice
    set x     [expr {$switch_x + $slice * $slice_pitch}]
    set row_n [expr {$switch_y + $nmos_row}]
    set row_p [expr {$switch_y + $pmos_row}]
    foreach name [array names slice_track] {
        set t($name) [expr {$switch_y + $slice_track($name)}]
    }

    # n-channel row: inverter XI_N and pass device XS_N
    lassign [dac::switch_device sg13_lv_nmos xi${bit}_n [expr {$x + 0.3}] $row_n [concat {w 0.3 l 0.13} $small_device]] \
        drain drain_y source source_y gate gate_y
    dac::jumper $drain [expr {$drain_y - 0.05}] $t(below_inverse)
    dac::rect metal1 [expr {$source - 0.13}] [expr {$switch_y + 0.1}] [expr {$source + 0.13}] $source_y
    dac::gate_up $gate $gate_y [expr {$row_n + 2.0}] $t(between_trim)

    lassign [dac::switch_device sg13_lv_nmos xs${bit}_n [expr {$x + 1.8}] $row_n [concat {w 1 l 0.13} $small_device]] \
        drain drain_y source source_y gate gate_y
    dac::jumper $drain $drain_y $t(below_gate)
    dac::jumper $source $source_y $t(below_pbias)
    dac::gate_up $gate $gate_y [expr {$row_n + 2.0}] $t(between_trim)

    # p-channel row: inverter XI_P, pass device XS_P and pull-up XS_OFF
    lassign [dac::switch_device sg13_lv_pmos xi${bit}_p $x $row_p [concat {w 0.5 l 0.13} $small_device]] \
        drain drain_y source source_y gate gate_y
    dac::jumper $drain $drain_y $t(between_inverse)
    dac::rect metal1 [expr {$source - 0.13}] [expr {$row_p - 0.6}] [expr {$source + 0.13}] $source_y
    dac::gate_up $gate $gate_y [expr {$row_p + 2.2}] $t(above_trim)

    lassign [dac::switch_device sg13_lv_pmos xs${bit}_p [expr {$x + 1.7}] $row_p [concat {w 1 l 0.13} $small_device]] \
        drain drain_y source source_y gate gate_y
    dac::jumper $drain $drain_y $t(between_gate)
    dac::jumper $source $source_y $t(between_pbias)
    dac::gate_up $gate $gate_y [expr {$row_p + 2.2}] $t(above_inverse)

    lassign [dac::switch_device sg13_lv_pmos xs${bit}_off [expr {$x + 3.4}] $row_p [concat {w 0.5 l 0.5} $small_device]] \
        drain drain_y source source_y gate gate_y
    dac::jumper $drain $drain_y $t(between_gate)
    dac::rect metal1 [expr {$source - 0.13}] [expr {$row_p - 0.6}] [expr {$source + 0.13}] $source_y
    dac::gate_up $gate $gate_y [expr {$row_p + 2.2}] $t(above_trim)

    # local tracks and their metal4
    foreach name {below_gate below_inverse between_trim between_gate between_inverse above_trim above_inverse} {
        dac::rect metal3 [expr {$x + 0.1}] [expr {$t($name) - 0.15}] [expr {$x + 5.8}] [expr {$t($name) + 0.15}]
    }
    foreach {net names} {trim {between_trim above_trim} inverse {below_inverse between_inverse above_inverse} gate {below_gate between_gate}} {
        set column [expr {$x + $slice_metal4($net)}]
        foreach name $names {dac::stack 3 4 $column $t($name)}
    }
    set column [expr {$x + $slice_metal4(inverse)}]
    dac::bus $column [expr {$t(below_inverse) - 0.2}] [expr {$t(above_inverse) + 0.2}]
    set column [expr {$x + $slice_metal4(trim)}]
    dac::bus $column 0 [expr {$t(above_trim) + 0.2}]
    lna::pin trim$bit metal4 [expr {$column - 0.2}] 0 [expr {$column + 0.2}] 0.4
    set column [expr {$x + $slice_metal4(gate)}]
    dac::bus $column [expr {$t(below_gate) - 0.2}] [expr {$last_row + $track(gate$bit) + 0.2}]
    for {set row 1} {$row <= $array_rows} {incr row} {
        dac::stack 3 4 $column [expr {$array_y + $row * $row_pitch + $track(gate$bit)}]
    }
}

# shared tracks, rails and well
set switch_right [expr {$switch_x + [llength $bits] * $slice_pitch}]
set pbias_x [dict get $bus_x pbias]
foreach name {below_pbias between_pbias} {
    set y [expr {$switch_y + $slice_track($name)}]
    dac::rect metal3 [expr {$pbias_x - 0.2}] [expr {$y - 0.15}] [expr {$switch_right - 0.2}] [expr {$y + 0.15}]
}
dac::tap n [expr {$switch_x - 0.3}] [expr {$switch_y + $pmos_row - 0.65}] \
           [expr {$switch_right - 0.3}] [expr {$switch_y + $pmos_row - 0.35}]
dac::rect nwell [expr {$switch_x - 0.61}] [expr {$switch_y + $pmos_row - 0.96}] \
                [expr {$switch_right + 0.01}] [expr {$switch_y + $pmos_row + 2.0}]

# substrate tie along the bottom, under the rail devices and the switches
dac::tap p [expr {$low_x - 1.5}] [expr {$low_y - 0.9}] [expr {$switch_right - 0.3}] [expr {$low_y - 0.6}]

# Supply from the array's well ties down to the switches. The strap steps
# round the right end of the reference row, which grows with N0.
set strap [expr {$switch_x - 1.5}]
set strap_riser [expr {max($strap, $high_right + 0.8)}]
set strap_step  [expr {$high_y - 1.2}]
dac::rect metal1 $strap [expr {$switch_y + $pmos_row - 0.65}] [expr {$strap + 0.4}] [expr {$strap_step + 0.4}]
dac::rect metal1 $strap $strap_step [expr {$strap_riser + 0.4}] [expr {$strap_step + 0.4}]
dac::rect metal1 $strap_riser $strap_step [expr {$strap_riser + 0.4}] [expr {$array_y - 0.05}]
dac::rect metal1 $strap [expr {$switch_y + $pmos_row - 0.65}] [expr {$switch_x}] [expr {$switch_y + $pmos_row - 0.35}]

# ----------------------------------------------------------------------------
# Buses and ports
# ----------------------------------------------------------------------------

set pin_top [expr {$array_top + 0.9}]
foreach net {ib1 ib2} {
    set x [dict get $bus_x $net]
    dac::bus $x [expr {$first_row + $track($net) - 0.2}] $pin_top
    for {set row 1} {$row <= $array_rows} {incr row} {
        dac::stack 3 4 $x [expr {$array_y + $row * $row_pitch + $track($net)}]
    }
    lna::pin $net metal4 [expr {$x - 0.2}] [expr {$pin_top - 0.4}] [expr {$x + 0.2}] $pin_top
}

dac::bus $pbias_x [expr {$switch_y + $slice_track(below_pbias) - 0.2}] [expr {$last_row + $track(pbias) + 0.2}]
dac::stack 3 4 $pbias_x [expr {$switch_y + $slice_track(below_pbias)}]
dac::stack 3 4 $pbias_x [expr {$switch_y + $slice_track(between_pbias)}]
dac::stack 3 4 $pbias_x [expr {$high_y + $high_track(pbias)}]
for {set row 1} {$row <= $array_rows} {incr row} {
    dac::stack 3 4 $pbias_x [expr {$array_y + $row * $row_pitch + $track(pbias)}]
}

set iref_x [dict get $connector_x iref]
dac::bus $iref_x 0 [expr {$low_track(iref)}]
lna::pin iref metal4 [expr {$iref_x - 0.2}] 0 [expr {$iref_x + 0.2}] 0.4

lna::pin vdd metal1 $tie_left [expr {$array_y + 2.0}] [expr {$tie_left + 0.3}] [expr {$array_y + 3.0}]
lna::pin vss metal1 [expr {$low_x + 30.0}] [expr {$low_y - 0.9}] [expr {$low_x + 31.0}] [expr {$low_y - 0.6}]
