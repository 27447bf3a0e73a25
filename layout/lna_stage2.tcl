# ----------------------------------------------------------------------------
# lna_stage2.tcl    Second-stage pair, cascodes and replica
# ----------------------------------------------------------------------------

# Replica fingers. Mb2 and Mbc2 in the schematic and the copy ratio bench
# follow this number.
set replica_fingers 2

namespace eval stage2 {
    namespace import ::lna::snap ::lna::rect ::lna::stack ::lna::tap ::lna::probe
}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

# Metal2 riser from a contact column to a Metal3 bus
proc stage2::riser {x y1 y2} {
    if {$y2 > $y1} {
        rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y2 - 0.15}]
    }
    stack 2 3 [expr {$x - 0.1}] [expr {$y2 - 0.1}] [expr {$x + 0.1}] [expr {$y2 + 0.1}] 0 0.06
}

# Metal1 riser from a drain column to a Metal3 bus
proc stage2::drain_up {x y bus} {
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$bus + 0.26}]
    stack 1 3 [expr {$x - 0.1}] [expr {$bus - 0.2}] [expr {$x + 0.1}] [expr {$bus + 0.2}] 0.05 0.06
}

# Bottom gate contact of one finger down to a Metal3 bus. The pad is under
# the Metal1 minimum area, so a tail carries the vias. The upper bus sits on
# the tails and the lower one is reached from below it, so that fingers of
# the two nets never run side by side. This halves the g2p to g2n coupling.
proc stage2::gate_down {x pad bus} {
    set via [expr {$pad - 0.55}]
    if {abs($bus - $via) < 0.003} {
        rect metal1 [expr {$x - 0.13}] [expr {$pad - 0.8}] [expr {$x + 0.13}] [expr {$pad + 0.08}]
        stack 1 3 [expr {$x - 0.1}] [expr {$via - 0.1}] [expr {$x + 0.1}] [expr {$via + 0.1}] 0.03 0.06
        rect metal2 [expr {$x - 0.13}] [expr {$via - 0.28}] [expr {$x + 0.13}] [expr {$via + 0.28}]
        return
    }
    set via [expr {$pad - 1.0}]
    rect metal1 [expr {$x - 0.13}] [expr {$pad - 1.2}] [expr {$x + 0.13}] [expr {$pad + 0.08}]
    stack 1 2 [expr {$x - 0.1}] [expr {$via - 0.1}] [expr {$x + 0.1}] [expr {$via + 0.1}] 0.03 0.06
    rect metal2 [expr {$x - 0.13}] [expr {$via - 0.16}] [expr {$x + 0.13}] [expr {$bus - 0.15}]
    stack 2 3 [expr {$x - 0.1}] [expr {$bus - 0.1}] [expr {$x + 0.1}] [expr {$bus + 0.1}] 0.03 0.06
}

# dummy gate to the substrate ring
proc stage2::gate_to_ring {x pad ring} {
    rect metal1 [expr {$x - 0.13}] $ring [expr {$x + 0.13}] [expr {$pad + 0.08}]
}

# Two Metal3 buses that exchange levels at xc, so that both nets see the
# same wiring. The net on the upper bus at the left drops to the lower bus
# on a Metal3 jog, and the other net rises over the jog on Metal4.
proc stage2::twisted {xl xr xc lower upper} {
    set half 0.2
    rect metal3 $xl [expr {$upper - $half}] [expr {$xc + 0.1}] [expr {$upper + $half}]
    rect metal3 [expr {$xc - 0.1}] [expr {$lower - $half}] [expr {$xc + 0.1}] [expr {$upper + $half}]
    rect metal3 [expr {$xc - 0.1}] [expr {$lower - $half}] $xr [expr {$lower + $half}]

    rect metal3 $xl [expr {$lower - $half}] [expr {$xc - 0.34}] [expr {$lower + $half}]
    rect metal3 [expr {$xc + 0.34}] [expr {$upper - $half}] $xr [expr {$upper + $half}]
    stack 3 4 [expr {$xc - 0.6}] [expr {$lower - 0.1}] [expr {$xc - 0.4}] [expr {$lower + 0.1}]
    stack 3 4 [expr {$xc + 0.4}] [expr {$upper - 0.1}] [expr {$xc + 0.6}] [expr {$upper + 0.1}]
    rect metal4 [expr {$xc - 0.66}] [expr {$lower - 0.16}] [expr {$xc - 0.34}] [expr {$upper + 0.16}]
    rect metal4 [expr {$xc - 0.66}] [expr {$upper - 0.16}] [expr {$xc + 0.66}] [expr {$upper + 0.16}]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Units of two fingers around one drain, left to right. Each half holds the
# other half's pattern with p and n exchanged, so the row mirrors onto itself
# with the nets swapped, and both centroids fall on the centre dummy.
set pattern {p n p n p n n p n n p p n p p n p n p n}

set pair_width      1.5
set cascode_width   1.5
set length          0.13
set units           [llength $pattern]
set half_units      [expr {$units / 2}]
set pair_fingers    [expr {2 * $units + 3}]
set centre_finger   [expr {$units + 1}]
set cascode_fingers $units
set right_cascode   [expr {$pair_fingers - $cascode_fingers}]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# 43 fingers with dummies at both ends and in the centre, all sources on vss
set pair_parameters [list w $pair_width l $length nf $pair_fingers guard 0 \
    topc 0 botc 1 conn_gates 0 viagate 0]
lna::place sg13_lv_nmos pair 0 0 $pair_parameters
lassign [lna::terminal pair D0] x0 pair_y
set pitch    [stage2::snap [expr {[lindex [lna::terminal pair S1] 0] - $x0}]]
set gate_pad [lindex [lna::terminal pair G0] 1]

proc column {k} {
    return [stage2::snap [expr {$::x0 + $k * $::pitch}]]
}
set xc   [column [expr {$pair_fingers / 2.0}]]
set last $pair_fingers

# vertical bands from the pair upwards
set vss_bus      [stage2::snap [expr {$pair_y + 1.1}]]
set x2_lower     [stage2::snap [expr {$vss_bus + 0.8}]]
set x2_upper     [stage2::snap [expr {$x2_lower + 1.2}]]
set cas_bottom   [stage2::snap [expr {$x2_upper + 0.6}]]
set cascode_gate [stage2::snap [expr {$cas_bottom + 1.3}]]

# Mn7 left and Mn8 right, on the pair's columns
set cascode_parameters [list w $cascode_width l $length nf $cascode_fingers guard 0 \
    topc 0 botc 1 conn_gates 1 viagate 0 viadrn 0]
lassign [stage2::probe sg13_lv_nmos $cascode_parameters {D0 G}] contact gate
set cascode_y [stage2::snap [expr {$cascode_gate + [lindex $contact 1] - [lindex $gate 1]}]]
lna::place sg13_lv_nmos mn7 [column 0] $cascode_y $cascode_parameters
lna::place sg13_lv_nmos mn8 [column $right_cascode] $cascode_y $cascode_parameters
set out_bus [stage2::snap [expr {$cascode_y + $cascode_width / 2 + 0.65}]]

# Replica left of the pair, on the rows of the devices that it copies. A
# dummy sits beside every replica source at a diffusion end.
set replica_dummies [expr {$replica_fingers % 2 ? 1 : 2}]
set replica_nf      [expr {$replica_fingers + $replica_dummies}]
set replica_first   [expr {-4 - $replica_nf}]
lna::place sg13_lv_nmos mb2 [column $replica_first] $pair_y \
    [list w $pair_width l $length nf $replica_nf guard 0 topc 0 botc 1 \
          conn_gates 0 viagate 0]
lna::place sg13_lv_nmos mbc2 [column [expr {$replica_first + 1}]] $cascode_y \
    [list w $cascode_width l $length nf $replica_fingers guard 0 topc 0 botc 1 \
          conn_gates 1 viagate 0 viadrn 0]
set mbc2_gate [lna::terminal mbc2 G]

# Md2 left of Mb2, bottom of its diffusion level with the row's, and its
# gate contact on top towards the vdd bar
set degeneration_parameters {w 3 l 0.68 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
lassign [lindex [stage2::probe sg13_lv_nmos $degeneration_parameters {S}] 0] dx dy
set md2_x [stage2::snap [expr {[column $replica_first] - 0.8 - $dx}]]
lna::device sg13_lv_nmos md2 $md2_x [stage2::snap [expr {$pair_y - $pair_width / 2 - 0.18}]] \
    $degeneration_parameters

# gate buses, ring and the vb2 riser
set g2_upper    [stage2::snap [expr {$gate_pad - 0.55}]]
set g2_lower    [stage2::snap [expr {$g2_upper - 1.2}]]
set vb2_x       [stage2::snap [expr {$md2_x - 0.6}]]
set ring_left   [stage2::snap [expr {$vb2_x - 1.2}]]
set ring_right  [stage2::snap [expr {[column $last] + 1.55}]]
set ring_bottom [stage2::snap [expr {$g2_lower - 1.2}]]
set ring_top    [stage2::snap [expr {$out_bus + 1.3}]]
set band        0.4

# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------

# unit u sits on fingers 2u+1 and 2u+2 left of the centre dummy and on
# fingers 2u+2 and 2u+3 right of it
proc unit_drain {u} {
    if {$u < $::half_units} {
        return [expr {2 * $u + 2}]
    }
    return [expr {2 * $u + 3}]
}

# Left of the centre the p nets take the upper buses, right of it the lower
proc bus_level {net u lower upper} {
    set left [expr {$u < $::half_units}]
    if {($net eq "p") == $left} {
        return $upper
    }
    return $lower
}

for {set u 0} {$u < [llength $pattern]} {incr u} {
    set net [lindex $pattern $u]
    set drain [unit_drain $u]
    stage2::riser [column $drain] $pair_y [bus_level $net $u $x2_lower $x2_upper]
    foreach finger [list [expr {$drain - 1}] $drain] {
        stage2::gate_down [stage2::snap [expr {[column $finger] + $pitch / 2}]] $gate_pad \
            [bus_level $net $u $g2_lower $g2_upper]
    }
}

# sources and dummy diffusion
set sources [list 0 $last]
for {set k 1} {$k <= $centre_finger} {incr k 2} {
    lappend sources $k [expr {$last - $k}]
}
foreach k $sources {
    stage2::riser [column $k] $pair_y $vss_bus
}

# dummy gates
foreach finger [list 0 $centre_finger [expr {$last - 1}]] {
    stage2::gate_to_ring [stage2::snap [expr {[column $finger] + $pitch / 2}]] $gate_pad \
        [expr {$ring_bottom + $band}]
}

# ----------------------------------------------------------------------------
# Buses between the rows
# ----------------------------------------------------------------------------

set core_left  [stage2::snap [expr {[column 0] - 0.15}]]
set core_right [stage2::snap [expr {[column $last] + 0.15}]]

# input gate buses, g2p dropping at the centre
stage2::twisted $core_left $core_right $xc $g2_lower $g2_upper

# pair drain buses, x2p dropping at the centre
stage2::twisted $core_left $core_right $xc $x2_lower $x2_upper

# vss bus into the ring
stage2::rect metal3 $ring_left [expr {$vss_bus - 0.3}] $ring_right [expr {$vss_bus + 0.3}]
foreach x [list $ring_left [expr {$ring_right - $band}]] {
    stage2::stack 1 3 [expr {$x + 0.08}] [expr {$vss_bus - 0.24}] \
        [expr {$x + $band - 0.08}] [expr {$vss_bus + 0.24}] 0.02 0.06
}

# ----------------------------------------------------------------------------
# Cascodes
# ----------------------------------------------------------------------------

# cas plate under both gate bars
set plate_top [stage2::snap [expr {$cascode_gate - 0.1}]]
stage2::rect metal1 $core_left $cas_bottom $core_right [expr {$cascode_gate + 0.08}]
stage2::stack 1 3 [expr {$core_left + 0.06}] [expr {$cas_bottom + 0.06}] \
    [expr {$core_right - 0.06}] [expr {$plate_top - 0.06}]

# cas leaves on the centre line, between the two cascodes and the two
# output buses, so that both halves see it alike
stage2::stack 3 4 [expr {$xc - 0.1}] [expr {$cas_bottom + 0.1}] [expr {$xc + 0.1}] [expr {$plate_top - 0.1}]
stage2::rect metal4 [expr {$xc - 0.16}] $cas_bottom [expr {$xc + 0.16}] [expr {$ring_top + 0.3}]

# drains up, sources down on Metal4
foreach first [list 0 $right_cascode] {
    for {set j 0} {$j <= $cascode_fingers} {incr j} {
        set x [column [expr {$first + $j}]]
        if {$j % 2 == 0} {
            stage2::drain_up $x $cascode_y $out_bus
        } else {
            stage2::stack 2 4 [expr {$x - 0.1}] [expr {$cascode_y - 0.35}] \
                [expr {$x + 0.1}] [expr {$cascode_y + 0.35}] 0 0.1
            stage2::rect metal4 [expr {$x - 0.1}] [expr {$cascode_y + 0.45}] \
                [expr {$x + 0.1}] [expr {$x2_upper - 0.16}]
            stage2::stack 3 4 [expr {$x - 0.1}] [expr {$x2_upper - 0.1}] \
                [expr {$x + 0.1}] [expr {$x2_upper + 0.1}] 0 0.06
        }
    }
}

stage2::rect metal3 $core_left [expr {$out_bus - 0.3}] \
    [expr {[column $cascode_fingers] + 0.15}] [expr {$out_bus + 0.3}]
stage2::rect metal3 [expr {[column $right_cascode] - 0.15}] [expr {$out_bus - 0.3}] \
    $core_right [expr {$out_bus + 0.3}]

# ----------------------------------------------------------------------------
# Replica
# ----------------------------------------------------------------------------

# Mb2 columns, rd2 straight up into the Mbc2 source. The sources and the
# dummies' outer ends go up to an rs2 strap on Metal1 just above the row,
# 0.2 um clear of the rd2 contacts, so that every dummy stays shorted.
set strap_low  [stage2::snap [expr {$pair_y + $pair_width / 2 + 0.13}]]
set strap_high [expr {$strap_low + 0.16}]
for {set k 0} {$k <= $replica_nf} {incr k} {
    set x [column [expr {$replica_first + $k}]]
    if {$k >= 2 && $k % 2 == 0 && $k <= $replica_fingers + 1} {
        stage2::rect metal2 [expr {$x - 0.1}] $pair_y [expr {$x + 0.1}] $cascode_y
    } else {
        stage2::rect metal1 [expr {$x - 0.13}] $pair_y [expr {$x + 0.13}] $strap_high
    }
}

# Md2: right contact on the strap, left contact up to the vss bus
lassign [lna::terminal md2 S] md2_right
lassign [lna::terminal md2 D] md2_left
stage2::rect metal1 [expr {$md2_right - 0.13}] $strap_low \
    [expr {[column [expr {$replica_first + $replica_nf}]] + 0.13}] $strap_high
stage2::stack 1 3 [expr {$md2_left - 0.1}] [expr {$vss_bus - 0.2}] \
    [expr {$md2_left + 0.1}] [expr {$vss_bus + 0.2}] 0.05 0.06

# Mb2 gates to vb2. A dummy's gate joins its outer contact, because LVS
# drops a dummy only when gate, source and drain are all on one net, and
# its source and drain are on rs2.
for {set finger 0} {$finger < $replica_nf} {incr finger} {
    set x [stage2::snap [expr {[column [expr {$replica_first + $finger}]] + $pitch / 2}]]
    if {$finger >= 1 && $finger <= $replica_fingers} {
        stage2::gate_down $x $gate_pad $g2_lower
    } else {
        set outer [column [expr {$replica_first + $finger + ($finger > 0)}]]
        stage2::rect metal1 [expr {$outer - 0.15}] [expr {$gate_pad - 0.08}] [expr {$outer + 0.15}] $pair_y
        stage2::rect metal1 $outer [expr {$gate_pad - 0.08}] $x [expr {$gate_pad + 0.08}]
    }
}
stage2::rect metal3 [expr {$vb2_x - 0.2}] [expr {$g2_lower - 0.2}] \
    [expr {[column [expr {$replica_first + $replica_nf}]] + 0.2}] [expr {$g2_lower + 0.2}]

# Mbc2 drains to the vb2 strap
for {set j 0} {$j <= $replica_fingers} {incr j 2} {
    stage2::drain_up [column [expr {$replica_first + 1 + $j}]] $cascode_y $out_bus
}
stage2::rect metal3 [expr {$vb2_x - 0.2}] [expr {$out_bus - 0.2}] \
    [expr {[column [expr {$replica_first + 1 + $replica_fingers}]] + 0.15}] [expr {$out_bus + 0.2}]

# vb2 down the left side to its pin
stage2::stack 3 4 [expr {$vb2_x - 0.1}] [expr {$out_bus - 0.1}] [expr {$vb2_x + 0.1}] [expr {$out_bus + 0.1}]
stage2::stack 3 4 [expr {$vb2_x - 0.1}] [expr {$g2_lower - 0.1}] [expr {$vb2_x + 0.1}] [expr {$g2_lower + 0.1}]
stage2::rect metal4 [expr {$vb2_x - 0.16}] [expr {$out_bus + 0.16}] [expr {$vb2_x + 0.16}] $ring_bottom

# Mbc2 gate to vdd at the left edge
lassign $mbc2_gate gate_x gate_y
set vdd_x [stage2::snap [expr {[column [expr {$replica_first + 1}]] - 0.7}]]
stage2::rect metal1 [expr {$vdd_x - 0.25}] [expr {$gate_y - 0.35}] $gate_x [expr {$gate_y + 0.08}]
stage2::stack 1 3 [expr {$vdd_x - 0.15}] [expr {$gate_y - 0.25}] [expr {$vdd_x + 0.15}] $gate_y
stage2::rect metal3 [expr {$ring_left - 0.3}] [expr {$gate_y - 0.31}] [expr {$vdd_x + 0.21}] [expr {$gate_y + 0.06}]

# Md2 gate up to the same bar
lassign [lna::terminal md2 G] md2_gate_x md2_gate_y
stage2::rect metal1 [expr {$md2_gate_x - 0.13}] $md2_gate_y [expr {$md2_gate_x + 0.13}] [expr {$gate_y + 0.08}]
stage2::rect metal1 [expr {$md2_gate_x - 0.13}] [expr {$gate_y - 0.35}] $vdd_x [expr {$gate_y + 0.08}]

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

stage2::tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $band}]
stage2::tap $ring_left [expr {$ring_top - $band}] $ring_right $ring_top
stage2::tap $ring_left $ring_bottom [expr {$ring_left + $band}] $ring_top
stage2::tap [expr {$ring_right - $band}] $ring_bottom $ring_right $ring_top

# vss strap over the bottom of the ring
stage2::stack 1 3 [expr {$ring_left + 0.1}] [expr {$ring_bottom + 0.1}] \
    [expr {$ring_right - 0.1}] [expr {$ring_bottom + $band - 0.1}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Metal4 pin stubs at the bottom and top edges
set pin_offset [stage2::snap [expr {5 * $pitch}]]
foreach {name bus side} [list g2p $g2_upper -1 g2n $g2_upper 1] {
    set x [stage2::snap [expr {$xc + $side * $pin_offset}]]
    stage2::stack 3 4 [expr {$x - 0.1}] [expr {$bus - 0.1}] [expr {$x + 0.1}] [expr {$bus + 0.1}]
    stage2::rect metal4 [expr {$x - 0.16}] [expr {$bus + 0.16}] [expr {$x + 0.16}] [expr {$ring_bottom - 0.3}]
    lna::pin $name metal4 [expr {$x - 0.16}] [expr {$ring_bottom - 0.3}] [expr {$x + 0.16}] $ring_bottom
}
foreach {name side} {outp -1 outn 1} {
    set x [stage2::snap [expr {$xc + $side * $pin_offset}]]
    stage2::stack 3 4 [expr {$x - 0.1}] [expr {$out_bus - 0.1}] [expr {$x + 0.1}] [expr {$out_bus + 0.1}]
    stage2::rect metal4 [expr {$x - 0.16}] [expr {$out_bus - 0.16}] [expr {$x + 0.16}] [expr {$ring_top + 0.3}]
    lna::pin $name metal4 [expr {$x - 0.16}] $ring_top [expr {$x + 0.16}] [expr {$ring_top + 0.3}]
}
stage2::rect metal4 [expr {$vb2_x - 0.16}] $ring_bottom [expr {$vb2_x + 0.16}] [expr {$ring_bottom - 0.3}]
lna::pin vb2 metal4 [expr {$vb2_x - 0.16}] [expr {$ring_bottom - 0.3}] [expr {$vb2_x + 0.16}] $ring_bottom

lna::pin cas metal4 [expr {$xc - 0.16}] $ring_top [expr {$xc + 0.16}] [expr {$ring_top + 0.3}]
lna::pin vdd metal3 [expr {$ring_left - 0.3}] [expr {$gate_y - 0.31}] $ring_left [expr {$gate_y + 0.06}]
lna::pin vss metal3 [expr {$ring_left + 0.04}] [expr {$ring_bottom + 0.04}] \
    [expr {$ring_right - 0.04}] [expr {$ring_bottom + $band - 0.04}]
