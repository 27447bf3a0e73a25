# ----------------------------------------------------------------------------
# lna_core.tcl    Drawn macro of every LNA device but the coils
# ----------------------------------------------------------------------------

namespace eval core {
    namespace import ::lna::snap ::lna::rect ::lna::stack
}

# The four cells are drawn again in this session rather than read from their
# GDS, because the generated device cells of separate runs share names and
# would clash in one library.
set core::folder $env(LAYOUT_SOURCE)
foreach core::cell {lna_stage1 lna_stage2 lna_switch lna_trim_dac} {
    load $core::cell -silent
    source [file join $core::folder $core::cell.tcl]
}
load lna_core

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# The differential halves mirror about x = axis, p left and n right. Stage 1
# is turned so that its inputs face the ladder below and its drains the
# coupling caps above. The bias block (DAC, bypass caps, switch) is right of
# a channel that carries vss on Metal2 and the bias nets on Metal4.
set axis 38.0

proc core::x {side distance} {
    return [expr {$::axis + $side * $distance}]
}

# rectangle given as distances from the axis on one side
proc core::mirror {layer side d1 y1 d2 y2} {
    rect $layer [x $side $d1] $y1 [x $side $d2] $y2
}

# via stack over a cut square, from distances on one side
proc core::mstack {from to side d1 y1 d2 y2 {grow 0.35}} {
    set xa [x $side $d1]
    set xb [x $side $d2]
    stack $from $to [expr {min($xa, $xb)}] $y1 [expr {max($xa, $xb)}] $y2 $grow $grow
}

# bottom and top edges
set bottom 0.0
set top    148.0

# channel, at distances right of the axis
set vss_spine {34.0 36.0}
set vb1_line  {37.4 38.0}
set vb2_line  {38.6 39.2}
set cas_line  {40.0 40.6}
set block     44.0

# fan-out levels under stage 1, one Metal4 track per net
set stage1_bottom 46.0
array set level {vb1 45.0 vss 43.6 g1n 42.2 g1p 40.8 s1n 39.4 s1p 38.0}

# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------

# stage 1 with the midpoint of its gate pins on the axis
set offset [expr {$axis - ([lindex [lna::label_at lna_stage1 270 0 0 g1p] 0] + [lindex [lna::label_at lna_stage1 270 0 0 g1n] 0]) / 2}]
lna::child lna_stage1 xstage1 [core::snap $offset] $stage1_bottom 270

# stage 2 centred on the axis in the same way
set stage2_bottom 116.0
set offset [expr {$axis - ([lindex [lna::label_at lna_stage2 0 0 0 g2p] 0] + [lindex [lna::label_at lna_stage2 0 0 0 g2n] 0]) / 2}]
set stage2_box [lna::child lna_stage2 xstage2 [core::snap $offset] $stage2_bottom]

set dac_box    [lna::child lna_trim_dac xdac [core::x 1 $block] 3.0]
set switch_box [lna::child lna_switch xswitch [core::x 1 $block] 136.0 h]

# ----------------------------------------------------------------------------
# Passive devices
# ----------------------------------------------------------------------------

# The generator clamps a cap_cmim side at 30 um unless its limits are raised
set cmim_wide {wmax 40 lmax 40}
set resistor  {bar 0 guard 0}

foreach {half side} {p -1 n 1} {
    set left [expr {$side < 0}]

    # ladder: C01 under C12, C2 and Rb1 towards the axis
    lna::device cap_cmim xc01$half [expr {$left ? [core::x -1 30.35] : [core::x 1 17.5]}] 4.0 {w 11.65 l 11.65}
    lna::device cap_cmim xc12$half [expr {$left ? [core::x -1 27.54] : [core::x 1 20.3]}] 21.0 {w 6.04 l 6.04}
    lna::device cap_cmim xc2$half  [expr {$left ? [core::x -1 15.95] : [core::x 1 11.2]}] 21.5 {w 3.55 l 3.55}
    lna::device rppd xrb1$half [expr {$left ? [core::x -1 7.7] : [core::x 1 6.3]}] 3.4 [concat {w 1 l 23} $resistor]

    # coupling and Rb2
    lna::device cap_cmim xcc$half  [expr {$left ? [core::x -1 14.4] : [core::x 1 3.2]}] 99.0 {w 10 l 10}
    lna::device rppd xrb2$half [expr {$left ? [core::x -1 12.9] : [core::x 1 10.5]}] 111.11 [concat {w 2 l 2.5} $resistor]

    # output loading, both resistors centred 10 um from the axis
    lna::device rppd xr2$half [expr {$left ? [core::x -1 10.5] : [core::x 1 9.5]}] 131.0 [concat {w 1 l 4} $resistor]
    lna::device sg13_lv_pmos xp2$half [expr {$left ? [core::x -1 7.725] : [core::x 1 5.275]}] 132.4 {w 1.1 l 0.13 nf 1 guard 1}
}

# the p-side PMOS is flipped so that both drains face the axis
select cell xp2p
sideways
select clear

# bias bypass above the DAC, with their bottom plates joined
lna::device cap_cmim xcb1 [core::x 1 $block] 94.0 [concat {w 37 l 37} $cmim_wide]
lna::device cap_cmim xcb2 [core::x 1 83.0] 94.0 [concat {w 37 l 37} $cmim_wide]
core::rect metal5 [core::x 1 82.0] 100.0 [core::x 1 83.5] 126.0

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

# vss: bottom strap and the channel spine on Metal2, and a left spine for
# the loading PMOS gates; vdd: left spine and top strap on Metal3
lassign [lna::pin_of xdac vss] x y
core::rect metal2 [core::x -1 38.0] $bottom [expr {$x + 0.5}] 1.6
core::rect metal2 [core::x -1 38.0] $bottom [core::x -1 36.0] 139.0
core::rect metal2 [core::x 1 [lindex $vss_spine 0]] $bottom [core::x 1 [lindex $vss_spine 1]] 139.0
core::rect metal3 [core::x -1 34.0] 32.5 [core::x -1 32.0] $top
core::rect metal3 [core::x -1 34.0] 146.0 [core::x 1 70.0] $top

# vdd across to the DAC under the ladder's top, clear of the fan-out
core::rect metal3 [core::x -1 34.0] 32.5 [core::x 1 42.6] 33.5
lassign [lna::pin_of xdac vdd] x y
core::rect metal1 [core::x 1 41.6] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]
core::stack 1 3 [core::x 1 41.7] [expr {$y - 0.4}] [core::x 1 42.5] [expr {$y + 0.4}] 0.1 0.1
core::rect metal3 [core::x 1 41.6] 32.5 [core::x 1 42.6] [expr {$y + 0.5}]

# DAC vss pin down to the strap
lassign [lna::pin_of xdac vss] x y
core::rect metal1 [expr {$x - 0.5}] 0.6 [expr {$x + 0.5}] [expr {$y + 0.15}]
core::stack 1 2 [expr {$x - 0.4}] 0.6 [expr {$x + 0.4}] 1.4 0.05 0.05

# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

# vb1 feed along the bottom on Metal3 under a vss Metal4 shield, since every
# coil pin route crosses it
core::rect metal3 [core::x -1 8.0] 2.5 [core::x 1 [lindex $vb1_line 1]] 3.1
core::rect metal4 [core::x -1 33.0] 2.2 [core::x 1 [lindex $vss_spine 1]] 3.4
foreach d {30.0 20.0} {
    core::rect metal3 [core::x -1 $d] 1.0 [core::x -1 [expr {$d - 1.0}]] 3.0
    core::rect via2 [core::x -1 [expr {$d - 0.2}]] 1.1 [core::x -1 [expr {$d - 0.8}]] 1.5
    core::rect via3 [core::x -1 [expr {$d - 0.2}]] 2.3 [core::x -1 [expr {$d - 0.8}]] 2.9
}

foreach {half side} {p -1 n 1} {
    # rf: C01 top plate down to its pin
    core::mirror metal6 $side 22.9 $bottom 24.9 5.0
    core::mstack 5 6 $side 23.25 0.35 24.55 1.65
    lna::pin rf$half metal5 [core::x $side 22.9] $bottom [core::x $side 24.9] 2.0

    # n1: C01 bottom plate to C12 top plate, and out to its pin
    core::mirror metal5 $side 20.3 16.85 27.54 20.6
    core::mirror metal6 $side 21.1 17.9 26.74 22.0
    core::mstack 5 6 $side 21.45 18.32 26.4 19.5 0
    core::mstack 6 7 $side 23.5 18.35 25.4 20.25 0
    core::mirror metal7 $side 23.5 18.3 33.5 20.3
    core::mirror metal7 $side 31.5 $bottom 33.5 20.3
    core::mstack 5 7 $side 31.55 0.35 33.45 2.25
    lna::pin n1$half metal5 [core::x $side 31.5] $bottom [core::x $side 33.5] 2.0

    # g1: C12 bottom plate, C2 top plate and Rb1 on one TopMetal1 plate
    core::mirror metal5 $side 17.6 22.5 20.3 26.5
    core::mstack 5 6 $side 17.9 23.0 18.8 26.0 0
    core::mirror metal6 $side 6.18 22.5 19.2 28.32
    lassign [lna::terminal xrb1$half R1] x y
    core::stack 2 6 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] 0.32 0.32
    core::mstack 6 7 $side 8.55 23.0 10.45 26.0 0

    # g1 line from the fan-out to its pin
    core::mirror metal7 $side 8.5 $bottom 10.5 [expr {$level(g1$half) + 0.3}]
    core::mstack 5 7 $side 8.55 0.35 10.45 2.25
    lna::pin g1$half metal5 [core::x $side 8.5] $bottom [core::x $side 10.5] 2.0

    # s1 line likewise
    core::mirror metal7 $side 3.8 $bottom 5.8 [expr {$level(s1$half) + 0.3}]
    core::mstack 5 7 $side 3.85 0.35 5.75 2.25
    lna::pin s1$half metal5 [core::x $side 3.8] $bottom [core::x $side 5.8] 2.0

    # C2 bottom plate to the shield
    core::mirror metal5 $side 11.5 18.5 15.5 21.6
    core::mstack 4 5 $side 12.0 19.0 15.0 20.5 0.1
    core::mirror metal4 $side 12.5 2.2 14.5 20.0

    # Rb1 foot onto the vb1 feed
    lassign [lna::terminal xrb1$half R2] x y
    core::stack 2 3 [expr {$x - 0.35}] [expr {$y - 0.1}] [expr {$x + 0.35}] [expr {$y + 0.1}] 0.05 0.05
    core::rect metal3 [expr {$x - 0.4}] 2.5 [expr {$x + 0.4}] [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Fan-out under stage 1
# ----------------------------------------------------------------------------

# Each pin drops on Metal3 to its own level and runs on Metal4 to its line
proc core::drop {net level to_x} {
    lassign [lna::pin_of xstage1 $net] x y
    set half [expr {$net in {s1n s1p} ? 0.6 : ($net eq "vss" ? 0.5 : 0.2)}]
    rect metal3 [expr {$x - $half}] [expr {$level - 0.3}] [expr {$x + $half}] [expr {$y + 0.4}]
    stack 3 4 [expr {$x - $half + 0.06}] [expr {$level - 0.24}] [expr {$x + $half - 0.06}] [expr {$level + 0.24}] 0.06 0.06
    rect metal4 [expr {min($x - $half, $to_x)}] [expr {$level - 0.3}] [expr {max($x + $half, $to_x)}] [expr {$level + 0.3}]
}

core::drop vb1 $level(vb1) [core::x 1 [lindex $vb1_line 1]]
core::drop vss $level(vss) [core::x 1 [lindex $vss_spine 1]]
core::drop g1n $level(g1n) [core::x 1 10.5]
core::drop g1p $level(g1p) [core::x -1 10.5]
core::drop s1n $level(s1n) [core::x 1 5.8]
lassign [lna::pin_of xstage1 s1p] x y
core::rect metal3 [expr {$x - 0.6}] [expr {$level(s1p) - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.4}]
core::stack 3 4 [expr {$x - 0.54}] [expr {$level(s1p) - 0.24}] [expr {$x + 0.54}] [expr {$level(s1p) + 0.24}] 0.06 0.06
core::stack 4 7 [expr {$x - 0.95}] [expr {$level(s1p) - 1.7}] [expr {$x + 0.95}] [expr {$level(s1p) + 0.2}] 0.35 0.35

foreach {net side distance} {g1n 1 9.5 g1p -1 9.5 s1n 1 4.8} {
    core::mstack 4 7 $side [expr {$distance - 0.95}] [expr {$level($net) - 1.65}] [expr {$distance + 0.95}] [expr {$level($net) + 0.25}]
}

# vss track into the channel spine
core::rect via2 [core::x 1 [lindex $vss_spine 0]] [expr {$level(vss) - 0.25}] [core::x 1 [lindex $vss_spine 1]] [expr {$level(vss) + 0.25}]
core::rect via3 [core::x 1 [lindex $vss_spine 0]] [expr {$level(vss) - 0.25}] [core::x 1 [lindex $vss_spine 1]] [expr {$level(vss) + 0.25}]
core::rect metal3 [core::x 1 [lindex $vss_spine 0]] [expr {$level(vss) - 0.3}] [core::x 1 [lindex $vss_spine 1]] [expr {$level(vss) + 0.3}]

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

# vb1 from the DAC down the channel to the fan-out and the ladder feed
lassign [lna::pin_of xdac ib1] x y
core::rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 89.0
core::rect metal4 [core::x 1 [lindex $vb1_line 0]] 88.4 [expr {$x + 0.2}] 89.0
core::rect metal4 [core::x 1 [lindex $vb1_line 0]] 2.5 [core::x 1 [lindex $vb1_line 1]] 89.0
core::stack 3 4 [core::x 1 [lindex $vb1_line 0]] 2.56 [core::x 1 [lindex $vb1_line 1]] 3.04 0 0.06

# vb1 onto Cb1's top plate
core::rect metal6 [core::x 1 44.6] 89.2 [core::x 1 46.6] 95.0
core::stack 4 6 [core::x 1 44.9] 89.5 [core::x 1 46.3] 90.5 0.35 0.35
core::rect metal4 [core::x 1 44.55] 88.4 [core::x 1 46.65] 90.85

# vb2 from the DAC to Cb2 and left through the channel
lassign [lna::pin_of xdac ib2] x y
core::rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 92.2
core::rect metal4 [core::x 1 [lindex $vb2_line 0]] 91.6 [core::x 1 88.0] 92.2
core::rect metal4 [core::x 1 [lindex $vb2_line 0]] 91.6 [core::x 1 [lindex $vb2_line 1]] 117.5
core::rect metal6 [core::x 1 85.6] 90.3 [core::x 1 87.6] 95.0
core::stack 4 6 [core::x 1 85.9] 90.6 [core::x 1 87.3] 91.6 0.35 0.35
core::rect metal4 [core::x 1 32.5] 116.9 [core::x 1 [lindex $vb2_line 1]] 117.5
core::stack 1 4 [core::x 1 32.6] 116.95 [core::x 1 33.2] 117.45 0.05 0.05
core::rect metal1 [core::x 1 32.5] 114.25 [core::x 1 33.3] 117.5

# vb2 run on Metal1 under a vss Metal2 shield where it passes the g2 risers
# and the d1n line
lassign [lna::pin_of xstage2 vb2] x y
core::rect metal1 [expr {$x - 0.3}] 114.25 [core::x 1 33.3] 114.75
core::stack 1 3 [expr {$x - 0.25}] 114.3 [expr {$x + 0.25}] 114.7 0.05 0.05
core::rect metal4 [expr {$x - 0.16}] 114.25 [expr {$x + 0.16}] [expr {$y + 0.15}]
core::rect via3 [expr {$x - 0.1}] 114.35 [expr {$x + 0.1}] 114.65
core::mirror metal2 -1 -3.7 113.9 3.7 115.1
core::mirror metal2 1 17.0 113.9 [lindex $vss_spine 1] 115.1

# The middle shield piece is grounded on stage 2's vss strap just above it
set strap [expr {$stage2_bottom + 0.5}]
core::rect metal3 [expr {$axis - 1.2}] 114.0 [expr {$axis + 1.2}] $strap
core::rect via2 [expr {$axis - 0.8}] 114.3 [expr {$axis + 0.8}] 114.7

# cas from the switch down the channel to stage 2, then down to stage 1
lassign [lna::pin_of xswitch cas] x y
core::rect metal4 [core::x 1 [lindex $cas_line 0]] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
core::rect metal4 [core::x 1 [lindex $cas_line 0]] 124.2 [core::x 1 [lindex $cas_line 1]] [expr {$y + 0.3}]
lassign [lna::pin_of xstage2 cas] x y
core::rect metal3 [expr {$x - 0.1}] [expr {$y - 0.5}] [core::x 1 16.4] [expr {$y + 0.5}]
core::stack 3 4 [core::x 1 15.2] [expr {$y - 0.4}] [core::x 1 16.2] [expr {$y + 0.4}] 0.1 0.1
core::rect metal4 [core::x 1 15.1] [expr {$y - 0.3}] [core::x 1 [lindex $cas_line 1]] [expr {$y + 0.3}]
core::rect metal4 [core::x 1 22.0] 92.0 [core::x 1 22.6] [expr {$y + 0.3}]
lassign [lna::pin_of xstage1 cas] x y
core::rect metal5 [expr {$x - 0.6}] [expr {$y - 0.4}] [expr {$x + 0.6}] 92.6
core::stack 4 5 [expr {$x - 0.5}] 91.8 [expr {$x + 0.5}] 92.5 0.1 0.1
core::rect metal4 [expr {$x - 0.6}] 92.0 [core::x 1 22.6] 92.6

# Metal5 shield over the cas track under the d1n line, tied down to a vss
# Metal2 track beside it
set cas_y [lindex [lna::pin_of xstage2 cas] 1]
core::mirror metal5 1 17.2 [expr {$cas_y - 1.0}] 21.8 [expr {$cas_y + 2.4}]
core::mstack 2 5 1 17.6 [expr {$cas_y + 1.3}] 21.4 [expr {$cas_y + 2.0}] 0.1
core::mirror metal2 1 17.5 [expr {$cas_y + 1.2}] [lindex $vss_spine 1] [expr {$cas_y + 2.1}]

# ----------------------------------------------------------------------------
# Stage 1 drains to the coupling caps and the d1 pins
# ----------------------------------------------------------------------------

lassign [lna::pin_of xstage1 d1p] x y
core::rect metal3 [expr {$x - 0.6}] [expr {$y - 0.4}] [expr {$x + 0.6}] 92.0
core::stack 3 4 [expr {$x - 0.5}] 90.1 [expr {$x + 0.5}] 91.0 0.1 0.1
core::stack 4 7 [expr {$x - 0.95}] 90.05 [expr {$x + 0.95}] 91.95 0.35 0.35
core::mirror metal7 -1 [expr {$axis - $x - 1.3}] 89.7 20.5 92.3

lassign [lna::pin_of xstage1 d1n] x y
core::rect metal3 [expr {$x - 0.6}] [expr {$y - 0.4}] [expr {$x + 0.6}] 95.8
core::rect via3 [expr {$x - 0.5}] 94.8 [expr {$x + 0.5}] 95.6
core::rect metal4 [expr {$x - 0.6}] 94.7 [core::x -1 9.0] 95.7
core::mstack 4 7 -1 10.45 94.25 8.55 96.15
core::rect metal7 [core::x -1 10.5] 94.2 [core::x 1 20.5] 96.2

foreach {half side} {p -1 n 1} {
    set start [expr {$side < 0 ? 90.0 : 94.2}]
    core::mirror metal7 $side 18.5 $start 20.5 $top
    core::mirror metal7 $side 11.0 103.0 20.5 106.0
    core::mstack 6 7 $side 11.5 103.55 13.4 105.45 0
    core::mstack 5 7 $side 18.55 [expr {$top - 2.3}] 20.45 [expr {$top - 0.35}]
    lna::pin d1$half metal5 [core::x $side 18.5] [expr {$top - 2.0}] [core::x $side 20.5] $top
}

# ----------------------------------------------------------------------------
# Coupling bottom plates to the stage 2 gates, and Rb2
# ----------------------------------------------------------------------------

foreach {half side} {p -1 n 1} {
    lassign [lna::pin_of xstage2 g2$half] x y
    core::mirror metal5 $side 1.9 110.2 5.0 112.1
    core::stack 4 5 [expr {$x - 0.5}] 111.0 [expr {$x + 0.5}] 112.0 0.1 0.1
    core::rect metal4 [expr {$x - 0.35}] 110.9 [expr {$x + 0.35}] [expr {$y - 0.2}]
    core::rect metal4 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.15}]

    # Rb2: foot to the gate, head on the vb2 run
    lassign [lna::terminal xrb2$half R2] rx ry
    core::rect metal2 [expr {min($rx, $x)}] [expr {$ry - 0.18}] [expr {max($rx, $x)}] [expr {$ry + 0.18}]
    core::stack 2 4 [expr {$x - 0.3}] [expr {$ry - 0.12}] [expr {$x + 0.3}] [expr {$ry + 0.12}] 0.06 0.1
}

# ----------------------------------------------------------------------------
# Outputs and loading
# ----------------------------------------------------------------------------

foreach {half side} {p -1 n 1} {
    lassign [lna::pin_of xstage2 out$half] x y
    core::rect metal4 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] 130.6
    core::mstack 1 7 $side 1.6 130.2 3.5 134.4
    core::mstack 5 7 $side 1.6 [expr {$top - 2.3}] 3.5 [expr {$top - 0.35}]
    core::mirror metal7 $side 1.55 130.15 3.55 $top
    lna::pin out$half metal5 [core::x $side 1.55] [expr {$top - 2.0}] [core::x $side 3.55] $top

    # R2 foot to the output, head up to the vdd strap
    lassign [lna::terminal xr2$half R2] rx ry
    core::mirror metal2 $side 1.6 [expr {$ry - 0.18}] [expr {abs($rx - $axis)}] [expr {$ry + 0.18}]
    lassign [lna::terminal xr2$half R1] rx ry
    core::stack 2 3 [expr {$rx - 0.4}] [expr {$ry - 0.12}] [expr {$rx + 0.4}] [expr {$ry + 0.12}] 0.06 0.1
    core::rect metal3 [expr {$rx - 0.5}] [expr {$ry - 0.25}] [expr {$rx + 0.5}] $top

    # P2: drain to the output, source and n-well ring to vdd, gate to vss
    set cx [core::x $side 6.5]
    set cy 134.0
    core::mirror metal2 $side 1.6 [expr {$cy - 0.4}] 6.345 [expr {$cy + 0.4}]
    core::mirror metal2 $side 6.655 [expr {$cy - 0.4}] 8.5 [expr {$cy + 0.4}]
    core::mirror metal1 $side 7.3 [expr {$cy - 0.4}] 8.5 [expr {$cy + 0.4}]
    core::mstack 1 3 $side 7.8 [expr {$cy - 0.3}] 8.4 [expr {$cy + 0.3}] 0.1
    core::mirror metal3 $side 7.7 [expr {$cy - 0.4}] 8.5 $top
    core::mirror metal2 $side 6.4 [expr {$cy + 0.625}] 6.6 138.3
    core::mirror metal2 $side 6.4 [expr {$cy - 1.4}] 6.6 [expr {$cy - 0.625}]
    core::mirror metal2 $side 6.4 137.7 [expr {$side < 0 ? 38.0 : [lindex $vss_spine 1]}] 138.3
}

# ----------------------------------------------------------------------------
# Supply taps of the drawn cells
# ----------------------------------------------------------------------------

# stage 1 vdd on its top edge, to the left spine
lassign [lna::pin_of xstage1 vdd] x y
core::rect metal3 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] 93.8
core::rect metal3 [core::x -1 34.0] 92.8 [expr {$x + 0.5}] 93.8

# stage 2 vdd on its left edge, to the left spine
lassign [lna::pin_of xstage2 vdd] x y
core::rect metal3 [core::x -1 34.0] [expr {$y - 0.18}] [expr {$x + 0.1}] [expr {$y + 0.18}]

# stage 2 vss strap out of its right end into the channel spine
lassign [lna::pin_of xstage2 vss] x y
set right [lindex $stage2_box 2]
core::rect metal3 [expr {$right - 0.5}] [expr {$y - 0.16}] [core::x 1 [lindex $vss_spine 1]] [expr {$y + 0.16}]
core::rect via2 [core::x 1 [lindex $vss_spine 0]] [expr {$y - 0.1}] [core::x 1 [lindex $vss_spine 1]] [expr {$y + 0.1}]

# switch: vss strap onto the joined bypass plates, vdd up to the strap
lassign [lna::pin_of xswitch vss] x y
core::stack 3 5 [expr {$x - 2.0}] [expr {$y - 0.2}] [expr {$x + 2.0}] [expr {$y + 0.2}] 0.1 0.1
core::rect metal5 [expr {$x - 2.1}] 131.0 [expr {$x + 2.1}] [expr {$y + 0.3}]
lassign [lna::pin_of xswitch vdd] x y
core::rect metal3 [expr {$x - 1.0}] [expr {$y - 0.2}] [expr {$x + 1.0}] $top

# bypass plates to the vss spine
core::mirror metal5 1 41.6 110.0 44.5 114.0
core::mstack 2 5 1 41.8 110.3 43.4 113.7 0.1
core::mirror metal2 1 [lindex $vss_spine 0] 110.2 43.5 113.8

# ----------------------------------------------------------------------------
# Control pins
# ----------------------------------------------------------------------------

foreach net {trim3 trim2 trim1 trim0 iref} {
    lassign [lna::pin_of xdac $net] x y
    core::rect metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$y + 0.2}]
    lna::pin $net metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] 0.4
}

lassign [lna::pin_of xswitch vctrl] x y
core::rect metal4 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {[lindex $switch_box 2] + 1.0}] [expr {$y + 0.3}]
core::rect metal4 [expr {[lindex $switch_box 2] + 0.4}] [expr {$y - 0.3}] [expr {[lindex $switch_box 2] + 1.0}] $top
lna::pin vctrl metal4 [expr {[lindex $switch_box 2] + 0.4}] [expr {$top - 0.6}] [expr {[lindex $switch_box 2] + 1.0}] $top

lna::pin vdd metal3 [core::x -1 34.0] [expr {$top - 2.0}] [core::x -1 32.0] $top
lna::pin vss metal2 [core::x -1 38.0] $bottom [core::x -1 36.0] 1.6

# ----------------------------------------------------------------------------
# Probe labels and EXTBlock
# ----------------------------------------------------------------------------

lna::tag vb1 metal4 [core::x 1 [expr {[lindex $vb1_line 0] + 0.3}]] 50.0
lna::tag vb2 metal4 [core::x 1 [expr {[lindex $vb2_line 0] + 0.3}]] 100.0
lna::tag cas metal4 [core::x 1 [expr {[lindex $cas_line 0] + 0.3}]] 130.0
foreach half {p n} {
    lassign [lna::pin_of xstage2 g2$half] x y
    lna::tag g2$half metal4 $x [expr {$y - 1.0}]
}

# Magic writes rppd without EXTBlock, which the kit's rules need around
# every resistor body, so it is added over each resistor's outline
set marks {}
foreach name {xrb1p xrb1n xrb2p xrb2n xr2p xr2n} {
    select cell $name
    lappend marks [box values]
}
select clear
getcell [lna::marker_cell lna_core_extblock 111 0 $marks .] child 0 0 parent 0 0

# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------

# LEF beside the GDS, with every layer outside the pins hidden as obstruction
select top cell
lef write [file rootname $env(LAYOUT_GDS)] -hide
