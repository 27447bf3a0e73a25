# ----------------------------------------------------------------------------
# lna_stage1.tcl    Input pair, cascodes and replica of stage 1
# ----------------------------------------------------------------------------

namespace eval stage1 {
    namespace import ::lna::snap ::lna::rect
}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

# One via level over a rectangle of at least 0.2 x 0.2 um. The lower metal
# is grown by 'side' across and 'end' along the rectangle's long direction,
# since the kit asks for a 50 nm end cap of the lower metal on two opposite
# sides and Magic leaves only 5 nm of metal around each cut.
proc stage1::via {level x1 y1 x2 y2 {side 0} {end 0.05}} {
    if {$x2 - $x1 > $y2 - $y1} {
        set grow_x $end
        set grow_y $side
    } else {
        set grow_x $side
        set grow_y $end
    }
    rect metal$level [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] \
                     [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    rect metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    rect via$level $x1 $y1 $x2 $y2
}

# Via stack over a rectangle from metal 'from' up to metal 'to'
proc stage1::stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2 [expr {$level == 1 ? 0.01 : 0}]
    }
}

# Substrate tie over a diffusion rectangle
proc stage1::tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Generator geometry of a 1.5 um, 0.13 um finger. Contact k of an island
# sits at x + 0.15 + k * pitch, even k on the generator's drain side, and
# the gate contact row is centred 0.15 um above the island's lower edge.
set pitch        0.51
set edge         0.30
set gate_row     0.15
set stripe_low   0.70
set stripe_high  1.50

set gap          1.00
set ring         0.60
set margin       0.90

# Columns from left to right. Each column is one island in the lower row
# and the island above it. The pair order p n p n p n with 4, 10, 12, 12,
# 10, 4 fingers puts both centroids within 11 nm of the centre, and the row
# maps onto itself when mirrored with p and n exchanged. 'side' is the gap
# that carries the island's gate strap, so that no gap holds both halves.
# The balance island is a dummy drawn as the replica's mirror image, with
# its vb1 wiring, so that the outer p and n columns see the same metal.
set columns {
    dummy     2  -
    replica   1  right
    dummy     2  -
    p         4  left
    n        10  left
    p        12  left
    n        12  right
    p        10  right
    n         4  right
    dummy     2  -
    balance   1  left
    dummy     2  -
}

# Horizontal bands from the bottom edge
set vss_band    { 0.00  1.00}
set vb1_bus     { 1.50  1.90}
set row_low       9.50
set row_high     13.90
set cas_strap   {14.40 15.64}
set vdd_strap   {21.70 22.70}
set top_band    {23.10 23.70}

# Each half's buses come in pairs that twist at the centre of the row, so
# that the p net runs on the first band on the left and on the second band
# on the right, and the n net the other way round. Both halves then see the
# same neighbours over the same lengths. The bands of a pair are 0.8 to
# 1.2 um apart, because their coupling counts twice in the differential
# load. A grounded shield between them would add more load to ground than
# it removes.
set pairs {
    g   {{ 4.10  4.50} { 2.50  2.90}}
    s   {{ 7.70  8.90} { 5.70  6.90}}
    x1  {{12.10 12.42} {13.28 13.60}}
    d   {{16.50 17.70} {18.90 20.10}}
}

# Metal4 risers of the RF pins, as distances from the centre: left of it
# for the p half on its first band, right of it for the n half
set risers {
    g1  { 9.50 1.00 bottom}
    s1  { 4.80 1.20 bottom}
    d1  {12.45 1.00 top}
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set device_names {
    dummy   {dummy_low    dummy_high}
    balance {balance_low  balance_high}
    replica {mb1          mbc1}
    p       {mn1          mn3}
    n       {mn2          mn4}
}

# Via1 on the lower or the upper half of a contact, on the side where its
# metal2 leaves the row, so that stripes of the two nets of a device never
# run side by side in metal2. Contacts of half height and a single gate
# contact row, at the bottom, take about 5 fF off each gate and 2 fF off
# each drain. They add about 1 ohm of gate and contact resistance, which
# the capacitance-only extraction does not show. The replica is drawn the
# same way so that it keeps matching the pair.
set via_ends {
    low  {viadrn -46 viasrc +46}
    high {viadrn +46 viasrc -46}
}

set x [expr {$ring + $margin}]
set placed {}
set count 0
foreach {role fingers side} $columns {
    set width [expr {$fingers * $pitch + $edge}]
    foreach y [list $row_low $row_high] row {low high} prefix [dict get $device_names $role] {
        set parameters [list w 1.5 l 0.13 nf $fingers guard 0 conn_gates 1 viagate 0]
        if {$role ni {dummy balance}} {
            lappend parameters {*}[dict get $via_ends $row] diffcov 50 topc 0
        }
        set box [lna::device sg13_lv_nmos ${prefix}_$count [stage1::snap $x] $y $parameters]
        if {abs([lindex $box 2] - [lindex $box 0] - $width) > 0.001} {
            error "generator island of $fingers fingers is not $width um wide"
        }
    }
    lappend placed [list $role $fingers $side [stage1::snap $x] $width]
    set x [expr {$x + $width + $gap}]
    incr count
}
set cell_width  [stage1::snap [expr {$x - $gap + $margin + $ring}]]
set cell_height [lindex $top_band 1]
set pair_left   [lindex [lindex $placed 3] 3]
set pair_right  [expr {[lindex [lindex $placed 8] 3] + [lindex [lindex $placed 8] 4]}]

# centre of the gap between the two middle islands, which is also the
# centre of the cell
set centre [expr {[lindex [lindex $placed 6] 3] - $gap / 2}]
if {abs(2 * $centre - $cell_width) > 0.001} {
    error "stage 1 is not centred on its middle gap"
}

# every bus band spans the pair and its outer gate lines alike
set band_left  [expr {$pair_left - 0.75}]
set band_right [expr {$pair_right + 0.75}]

# ----------------------------------------------------------------------------
# Substrate ring and vss band
# ----------------------------------------------------------------------------

lassign $vss_band low high
stage1::tap 0 $low $cell_width $high
stage1::tap 0 [lindex $top_band 0] $cell_width [lindex $top_band 1]
stage1::tap 0 $low $ring $cell_height
stage1::tap [expr {$cell_width - $ring}] $low $cell_width $cell_height
stage1::stack 1 3 0.15 [expr {$low + 0.15}] [expr {$cell_width - 0.15}] [expr {$high - 0.15}]
stage1::rect metal2 0 $low $cell_width $high
stage1::rect metal3 0 $low $cell_width $high

# ----------------------------------------------------------------------------
# Twisted bus pairs
# ----------------------------------------------------------------------------

# Two buses on the bands first and second, from x1 to x2. The net that
# starts on the first band steps over in metal3 at the centre, and the
# other one bridges over it on a metal4 Z through the middle height. Both
# nets end the same distance from the centre on either side.
proc stage1::twist {first second x1 x2} {
    set riser 0.30
    set space 0.25
    set step  0.15
    set end   [expr {$::centre - $step - $space}]
    set start [expr {$::centre + $step + $space}]
    lassign $first first_low first_high
    lassign $second second_low second_high
    set low    [expr {min($first_low, $second_low)}]
    set high   [expr {max($first_high, $second_high)}]
    set middle [expr {($low + $high) / 2}]

    rect metal3 $x1 $first_low [expr {$::centre + $step}] $first_high
    rect metal3 [expr {$::centre - $step}] $low [expr {$::centre + $step}] $high
    rect metal3 [expr {$::centre - $step}] $second_low $x2 $second_high

    rect metal3 $x1 $second_low $end $second_high
    rect metal3 $start $first_low $x2 $first_high
    set second_mid [expr {($second_low + $second_high) / 2}]
    set first_mid  [expr {($first_low + $first_high) / 2}]
    rect metal4 [expr {$end - $riser}] [expr {min($second_low, $middle - 0.15)}] \
                $end [expr {max($second_high, $middle + 0.15)}]
    rect metal4 [expr {$end - $riser}] [expr {$middle - 0.15}] [expr {$start + $riser}] [expr {$middle + 0.15}]
    rect metal4 $start [expr {min($first_low, $middle - 0.15)}] \
                [expr {$start + $riser}] [expr {max($first_high, $middle + 0.15)}]
    via 3 [expr {$end - $riser}] [expr {$second_low + 0.06}] $end [expr {$second_high - 0.06}] 0 0
    via 3 $start [expr {$first_low + 0.06}] [expr {$start + $riser}] [expr {$first_high - 0.06}] 0 0
}

# Band that carries half p or n of a pair at x
proc stage1::band {pair half x} {
    lassign [dict get $::pairs $pair] first second
    if {($half eq "p") == ($x < $::centre)} {
        return $first
    }
    return $second
}

foreach pair {g s x1 d} {
    stage1::twist {*}[dict get $pairs $pair] $band_left $band_right
}
stage1::rect metal3 0 [lindex $vb1_bus 0] $cell_width [lindex $vb1_bus 1]
stage1::rect metal5 0 [lindex $cas_strap 0] $cell_width [lindex $cas_strap 1]
stage1::rect metal3 0 [lindex $vdd_strap 0] $cell_width [lindex $vdd_strap 1]

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------

# Metal2 over contact k of the island at x, between y1 and y2
proc stage1::stripe {x k y1 y2} {
    set left [expr {$x + 0.05 + $k * $::pitch}]
    rect metal2 $left $y1 [expr {$left + 0.2}] $y2
    return $left
}

# Via2 from a 0.2 um metal2 line at left onto a metal3 band, kept 60 nm
# inside the band so that a line that ends at the band keeps its end cap
proc stage1::drop {left band} {
    via 2 $left [expr {[lindex $band 0] + 0.06}] [expr {$left + 0.2}] [expr {[lindex $band 1] - 0.06}] 0 0
}

# Gate strap of an island at height y joined to a metal2 line at left.
# The island's own strap ends at strap_end.
proc stage1::gate_tap {left y strap_end} {
    via 1 $left [expr {$y - 0.1}] [expr {$left + 0.2}] [expr {$y + 0.1}] 0.01 0.05
    set from [expr {min($strap_end, $left)}]
    set to   [expr {max($strap_end, $left + 0.2)}]
    rect metal1 $from [expr {$y - 0.08}] $to [expr {$y + 0.08}]
}

# Left edge of the metal2 line centred in the gap on one side of an island
proc stage1::gap_line {x width side} {
    if {$side eq "left"} {
        return [expr {$x - ($::gap + 0.2) / 2}]
    }
    return [expr {$x + $width + ($::gap - 0.2) / 2}]
}

# Left edge of contact k of an island, and of its mirror image in the
# island that mirrors this one
proc stage1::contact {x k} {
    return [expr {$x + 0.05 + $k * $::pitch}]
}

# Replica source pad at a contact, from Metal2 up to Metal4
proc stage1::source_pad {left} {
    set low [expr {$::row_low + 0.2}]
    set high [expr {$::row_low + 0.75}]
    rect metal2 [expr {$left - 0.05}] $low [expr {$left + 0.25}] $high
    rect metal3 [expr {$left - 0.05}] $low [expr {$left + 0.25}] $high
    rect via2 $left [expr {$::row_low + 0.3}] [expr {$left + 0.2}] [expr {$::row_low + 0.65}]
    rect via3 $left [expr {$::row_low + 0.3}] [expr {$left + 0.2}] [expr {$::row_low + 0.65}]
}

# Metal2 vb1 line in an island's gap, from the vb1 bus up to the drain jog
proc stage1::vb1_line {x width side} {
    set line [gap_line $x $width $side]
    set jog [lindex [dict get $::pairs d] 0]
    rect metal2 $line [lindex $::vb1_bus 0] [expr {$line + 0.2}] [lindex $jog 1]
    drop $line $::vb1_bus
    return $line
}

# ----------------------------------------------------------------------------
# Lower row: pair, replica and dummies
# ----------------------------------------------------------------------------

set low_gates [expr {$row_low + $gate_row}]

foreach column $placed {
    lassign $column role fingers side x width
    set right [expr {$x + $width}]

    switch $role {
        dummy {
            # gates, sources and drains on vss, tied down to the ring
            stage1::rect metal1 $x [lindex $vss_band 0] $right [expr {$row_low + 2.17}]
        }
        balance {
            stage1::rect metal1 $x [lindex $vss_band 0] $right [expr {$row_low + 2.17}]

            # mirror of the rs1 pad, on vss
            set balance_riser [stage1::contact $x 0]
            stage1::source_pad $balance_riser

            # mirror of the vb1 line, on vb1
            stage1::vb1_line $x $width $side
        }
        replica {
            # source onto Metal4, up to Md1 above the upper row
            set rs1_riser [expr {$x + 0.05 + $pitch}]
            stage1::source_pad $rs1_riser

            # vb1 line from the upper jog down to the vb1 bus
            set vb1_line [stage1::vb1_line $x $width $side]
            stage1::gate_tap $vb1_line $low_gates [expr {$right - 0.15}]
        }
        p -
        n {
            for {set k 1} {$k < $fingers} {incr k 2} {
                set left [expr {$x + 0.05 + $k * $pitch}]
                set band [stage1::band s $role $left]
                stage1::stripe $x $k [lindex $band 0] [expr {$row_low + $stripe_low}]
                stage1::drop $left $band
            }

            # gate contact row joined in one gap
            set line [stage1::gap_line $x $width $side]
            set end  [expr {$side eq "left" ? $x + 0.15 : $right - 0.15}]
            set band [stage1::band g $role $line]
            stage1::rect metal2 $line [lindex $band 0] [expr {$line + 0.2}] [expr {$low_gates + 0.15}]
            stage1::gate_tap $line $low_gates $end
            stage1::drop $line $band
        }
    }

    # drains of the pair and the replica straight up into their cascodes,
    # and each half's drains tied together across the row
    if {$role in {p n replica}} {
        for {set k 0} {$k <= $fingers} {incr k 2} {
            set left [stage1::stripe $x $k [expr {$row_low + $stripe_high}] [expr {$row_high + $stripe_low}]]
            if {$role ne "replica"} {
                stage1::drop $left [stage1::band x1 $role $left]
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Upper row: cascodes, replica cascode and dummies
# ----------------------------------------------------------------------------

set high_gates [expr {$row_high + $gate_row}]
set cas_lines {}

foreach column $placed {
    lassign $column role fingers side x width
    set right [expr {$x + $width}]

    switch $role {
        dummy {
            stage1::rect metal1 $x [expr {$row_high + 0.07}] $right $cell_height
        }
        balance {
            stage1::rect metal1 $x [expr {$row_high + 0.07}] $right $cell_height

            # mirrors of the vdd line and of the vb1 jog, with no contact
            # to the island
            set vdd_line [stage1::gap_line $x $width right]
            stage1::rect metal2 $vdd_line [expr {$high_gates - 0.15}] [expr {$vdd_line + 0.2}] [lindex $vdd_strap 1]
            stage1::drop $vdd_line $vdd_strap
            set jog [lindex [dict get $pairs d] 0]
            set left [stage1::contact $x 0]
            set vb1_line [stage1::gap_line $x $width $side]
            stage1::rect metal3 $vb1_line [lindex $jog 0] [expr {$left + 0.2}] [lindex $jog 1]
            stage1::drop $vb1_line $jog
        }
        replica {
            # gate to vdd from a line in the left gap
            set vdd_line [stage1::gap_line $x $width left]
            stage1::rect metal2 $vdd_line [expr {$high_gates - 0.15}] [expr {$vdd_line + 0.2}] [lindex $vdd_strap 1]
            stage1::drop $vdd_line $vdd_strap
            stage1::gate_tap $vdd_line $high_gates [expr {$x + 0.15}]

            # drain on vb1, over to the vb1 line at the height of the drain buses
            set jog [lindex [dict get $pairs d] 0]
            set left [stage1::stripe $x 1 [expr {$row_high + $stripe_high}] [lindex $jog 1]]
            set vb1_line [stage1::gap_line $x $width $side]
            stage1::rect metal3 $left [lindex $jog 0] [expr {$vb1_line + 0.2}] [lindex $jog 1]
            stage1::drop $left $jog
            stage1::drop $vb1_line $jog
        }
        p -
        n {
            for {set k 1} {$k < $fingers} {incr k 2} {
                set left [expr {$x + 0.05 + $k * $pitch}]
                set band [stage1::band d $role $left]
                stage1::stripe $x $k [expr {$row_high + $stripe_high}] [lindex $band 1]
                stage1::drop $left $band
            }
            lappend cas_lines [stage1::gap_line $x $width left]
            set last [list $x $width]
        }
    }
}
lappend cas_lines [stage1::gap_line {*}$last right]

# cas along the gate contact row, joined in every gap and stacked up to
# the strap
stage1::rect metal1 [lindex $cas_lines 0] [expr {$high_gates - 0.08}] \
                    [expr {[lindex $cas_lines end] + 0.2}] [expr {$high_gates + 0.08}]
foreach line $cas_lines {
    stage1::rect metal2 $line [expr {$high_gates - 0.15}] [expr {$line + 0.2}] [lindex $cas_strap 1]
    stage1::via 1 $line [expr {$high_gates - 0.1}] [expr {$line + 0.2}] [expr {$high_gates + 0.1}] 0.01 0.05
    stage1::stack 2 5 $line [expr {[lindex $cas_strap 0] + 0.06}] [expr {$line + 0.2}] [expr {[lindex $cas_strap 1] - 0.06}]
}

# ----------------------------------------------------------------------------
# Replica degeneration
# ----------------------------------------------------------------------------

# Md1 sits between the dummies' ties above the replica, clear of the vb1
# jog. Its left contact takes the rs1 riser, its right contact joins the
# tie beside it, and its gate contact on top rises into the vdd strap.
set degeneration_parameters {w 3 l 0.68 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set md1_x [stage1::snap [expr {$rs1_riser - 0.05}]]
set md1_y [stage1::snap [expr {[lindex [dict get $pairs d] 0 1] + 0.12}]]
lna::device sg13_lv_nmos md1 $md1_x $md1_y $degeneration_parameters
lassign [lna::terminal md1 D] drain_x drain_y
lassign [lna::terminal md1 S] source_x
lassign [lna::terminal md1 G] gate_x gate_y

# rs1 riser, landing on the drain contact above the jog
set rise [expr {$md1_y + 2.2}]
stage1::rect metal4 [expr {$rs1_riser - 0.05}] [expr {$row_low + 0.2}] [expr {$rs1_riser + 0.25}] [expr {$rise + 0.6}]
stage1::rect metal1 [expr {$drain_x - 0.13}] $rise [expr {$drain_x + 0.13}] [expr {$rise + 0.6}]
stage1::rect metal2 [expr {$drain_x - 0.15}] $rise [expr {$drain_x + 0.15}] [expr {$rise + 0.6}]
stage1::rect metal3 [expr {$drain_x - 0.15}] $rise [expr {$drain_x + 0.15}] [expr {$rise + 0.6}]
stage1::stack 1 4 [expr {$drain_x - 0.1}] [expr {$rise + 0.1}] [expr {$drain_x + 0.1}] [expr {$rise + 0.5}]

# its mirror on the balance island, on vss
stage1::rect metal4 [expr {$balance_riser - 0.05}] [expr {$row_low + 0.2}] [expr {$balance_riser + 0.25}] [expr {$rise + 0.6}]

# source onto the tie of the dummy to the right
set tie [lindex $placed 2 3]
stage1::rect metal1 [expr {$source_x - 0.13}] [expr {$drain_y - 1.43}] $tie [expr {$drain_y + 1.43}]

# gate up into the vdd strap
set strap [lindex $vdd_strap 0]
stage1::rect metal1 [expr {$gate_x - 0.13}] $gate_y [expr {$gate_x + 0.13}] [expr {$strap + 0.75}]
stage1::rect metal2 [expr {$gate_x - 0.15}] [expr {$strap + 0.1}] [expr {$gate_x + 0.15}] [expr {$strap + 0.7}]
stage1::stack 1 3 [expr {$gate_x - 0.1}] [expr {$strap + 0.2}] [expr {$gate_x + 0.1}] [expr {$strap + 0.6}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# RF pins on Metal4 risers from the first band of each pair, the p half
# left of the centre and the n half at the mirror position
foreach {net spec} $risers {
    lassign $spec distance width edge
    set band [lindex [dict get $pairs [string index $net 0]] 0]
    foreach {half side} {p -1 n 1} {
        set x1 [expr {$centre + $side * $distance - $width / 2}]
        set x2 [expr {$x1 + $width}]
        stage1::via 3 $x1 [expr {[lindex $band 0] + 0.06}] $x2 [expr {[lindex $band 1] - 0.06}] 0 0
        if {$edge eq "bottom"} {
            stage1::rect metal4 $x1 0 $x2 [lindex $band 1]
            lna::pin $net$half metal4 $x1 0 $x2 1.0
        } else {
            stage1::rect metal4 $x1 [lindex $band 0] $x2 $cell_height
            lna::pin $net$half metal4 $x1 [expr {$cell_height - 1.0}] $x2 $cell_height
        }
    }
}

foreach {name band} [list vss $vss_band] {
    lna::pin $name metal3 0 [lindex $band 0] 1.0 [lindex $band 1]
}

# vb1 enters on the centre line from below, where it is its own mirror image
stage1::via 3 [expr {$centre - 0.2}] [expr {[lindex $vb1_bus 0] + 0.06}] [expr {$centre + 0.2}] [expr {[lindex $vb1_bus 1] - 0.06}] 0 0
stage1::rect metal4 [expr {$centre - 0.2}] 0 [expr {$centre + 0.2}] [lindex $vb1_bus 1]
lna::pin vb1 metal4 [expr {$centre - 0.2}] 0 [expr {$centre + 0.2}] 0.6
lna::pin vdd metal3 [expr {$cell_width - 1.0}] [lindex $vdd_strap 0] $cell_width [lindex $vdd_strap 1]
lna::pin cas metal5 [expr {$cell_width - 1.0}] [lindex $cas_strap 0] $cell_width [lindex $cas_strap 1]
