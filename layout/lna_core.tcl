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

# The RF half is an exact mirror about x = axis, p left and n right. Stage 1
# lies across the axis with its inputs facing the ladder below and its
# drains the coupling caps above. Bias and supply runs within 'reach' of the
# axis are drawn alike on both sides, and only beyond it turn right into a
# channel of vertical Metal4 lines beside the bias block (DAC, bypass caps,
# switch). Everything beyond 'reach' is more than Magic's 8 um side halo
# away from every RF net.
set axis 38.0

proc core::x {side distance} {
    return [expr {$::axis + $side * $distance}]
}

# rectangle given as distances from the axis on one side
proc core::mirror {layer side d1 y1 d2 y2} {
    rect $layer [x $side $d1] $y1 [x $side $d2] $y2
}

# the same rectangle on both sides
proc core::both {layer d1 y1 d2 y2} {
    mirror $layer -1 $d1 $y1 $d2 $y2
    mirror $layer 1 $d1 $y1 $d2 $y2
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

# vss spines on both sides, vdd spine on the left, and the channel, all as
# distances from the axis
set vss_spine {36.0 38.0}
set vdd_spine {32.0 34.0}
set reach     30.0
set cas_line  {39.4 40.0}
set vb1_line  {40.6 41.2}
set vb2_line  {42.0 42.6}
set block     46.0

# heights of the stage 1 row and of the bias runs
set stage1_bottom 66.0
set stage2_bottom 116.0
set vb1_run       {49.7 50.3}
set vb2_run       {114.25 114.75}
set cas_run       {141.0 141.6}

# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------

# stage 1 and stage 2 with the midpoint of their gate pins on the axis
set offset [expr {$axis - ([lindex [lna::label_at lna_stage1 0 0 0 g1p] 0] + [lindex [lna::label_at lna_stage1 0 0 0 g1n] 0]) / 2}]
lna::child lna_stage1 xstage1 [core::snap $offset] $stage1_bottom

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

# Each pair is placed n half first, at its inner edge's distance from the
# axis, and the p half at the mirror of the n half's box
proc core::pair {kind name distance y parameters} {
    set box [lna::device $kind ${name}n [x 1 $distance] $y $parameters]
    set width [expr {[lindex $box 2] - [lindex $box 0]}]
    lna::device $kind ${name}p [snap [expr {[x -1 $distance] - $width}]] $y $parameters
}

# ladder: C01 under C12, C2 and Rb1 towards the axis
core::pair cap_cmim xc01 17.5 4.0 {w 11.65 l 11.65}
core::pair cap_cmim xc12 20.3 21.0 {w 6.04 l 6.04}
core::pair cap_cmim xc2  11.2 21.5 {w 3.55 l 3.55}
core::pair rppd xrb1 6.3 3.4 [concat {w 1 l 23} $resistor]

# coupling and Rb2
core::pair cap_cmim xcc 3.2 99.0 {w 10 l 10}
core::pair rppd xrb2 10.5 111.11 [concat {w 2 l 2.5} $resistor]

# output loading
core::pair rppd xr2 9.5 131.0 [concat {w 1 l 4} $resistor]
core::pair sg13_lv_pmos xp2 5.275 132.4 {w 1.1 l 0.13 nf 1 guard 1}

# the p-side PMOS is flipped so that both drains face the axis
select cell xp2p
sideways
select clear

# bias bypass above the DAC, with their bottom plates joined
lna::device cap_cmim xcb1 [core::x 1 $block] 94.0 [concat {w 37 l 37} $cmim_wide]
lna::device cap_cmim xcb2 [core::x 1 [expr {$block + 39.0}]] 94.0 [concat {w 37 l 37} $cmim_wide]
core::rect metal5 [core::x 1 [expr {$block + 38.0}]] 100.0 [core::x 1 [expr {$block + 39.5}]] 126.0

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

# vss: bottom strap and a spine on each side on Metal2; vdd: left spine and
# top strap on Metal3
lassign [lna::pin_of xdac vss] x y
core::rect metal2 [core::x -1 38.0] $bottom [expr {$x + 0.5}] 1.6
core::both metal2 [lindex $vss_spine 0] $bottom [lindex $vss_spine 1] 139.0
core::mirror metal3 -1 [lindex $vdd_spine 1] 32.5 [lindex $vdd_spine 0] $top
lassign [lna::pin_of xswitch vdd] x y
core::rect metal3 [core::x -1 [lindex $vdd_spine 1]] 146.0 [expr {$x + 1.0}] $top

# vdd across to the DAC under the ladder's top, clear of the RF lines
set tap [expr {$block - 2.4}]
core::rect metal3 [core::x -1 [lindex $vdd_spine 1]] 32.5 [core::x 1 [expr {$tap + 1.0}]] 33.5
lassign [lna::pin_of xdac vdd] x y
core::rect metal1 [core::x 1 $tap] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]
core::stack 1 3 [core::x 1 [expr {$tap + 0.1}]] [expr {$y - 0.4}] [core::x 1 [expr {$tap + 0.9}]] [expr {$y + 0.4}] 0.1 0.1
core::rect metal3 [core::x 1 $tap] 32.5 [core::x 1 [expr {$tap + 1.0}]] [expr {$y + 0.5}]

# DAC vss pin down to the strap
lassign [lna::pin_of xdac vss] x y
core::rect metal1 [expr {$x - 0.5}] 0.6 [expr {$x + 0.5}] [expr {$y + 0.15}]
core::stack 1 2 [expr {$x - 0.4}] 0.6 [expr {$x + 0.4}] 1.4 0.05 0.05

# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

# vb1 feed between the Rb1 feet on Metal3 under a vss Metal4 shield, since
# the s1 and g1 lines cross it. The shield drops to the vss strap under the
# C2 ground strips at both ends.
core::rect metal3 [core::x -1 7.4] 2.5 [core::x 1 7.4] 3.1
core::rect metal4 [core::x -1 14.5] 2.2 [core::x 1 14.5] 3.4
core::both metal4 12.5 0.9 14.5 2.2
core::both metal3 12.8 0.9 14.2 2.0
core::both via2 12.9 1.0 14.1 1.4
core::both via3 12.9 1.5 14.1 1.9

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
# Stage 1 inputs
# ----------------------------------------------------------------------------

# g1 and s1 lines on TopMetal2 straight up from their pins to the Metal4
# risers under stage 1
foreach {net distance width} {g1 9.5 1.0 s1 4.8 1.2} {
    foreach {half side} {p -1 n 1} {
        lassign [lna::pin_of xstage1 $net$half] x y
        set edge [expr {$y - 0.5}]
        core::mirror metal7 $side [expr {$distance - 1.0}] $bottom [expr {$distance + 1.0}] [expr {$edge - 0.05}]
        core::mstack 5 7 $side [expr {$distance - 0.95}] 0.35 [expr {$distance + 0.95}] 2.25
        lna::pin $net$half metal5 [core::x $side [expr {$distance - 1.0}]] $bottom [core::x $side [expr {$distance + 1.0}]] 2.0
        core::mstack 4 7 $side [expr {$distance - 0.95}] [expr {$edge - 2.3}] [expr {$distance + 0.95}] [expr {$edge - 0.4}]
        core::mirror metal4 $side [expr {$distance - $width / 2}] [expr {$edge - 0.4}] [expr {$distance + $width / 2}] [expr {$edge + 0.5}]
    }
}

# ----------------------------------------------------------------------------
# Stage 1 supply and bias
# ----------------------------------------------------------------------------

# vss band and vdd strap out to the spines, on both sides
lassign [lna::pin_of xstage1 vss] x y
core::rect metal2 [core::x -1 [lindex $vss_spine 0]] [expr {$y - 0.5}] [core::x 1 [lindex $vss_spine 0]] [expr {$y + 0.5}]
lassign [lna::pin_of xstage1 vdd] x y
core::rect metal3 [core::x -1 [lindex $vdd_spine 0]] [expr {$y - 0.5}] [core::x 1 $reach] [expr {$y + 0.5}]

# cas strap out to the reach on the left and to the cas line on the right
lassign [lna::pin_of xstage1 cas] x y
core::rect metal5 [core::x -1 $reach] [expr {$y - 0.62}] [core::x 1 [lindex $cas_line 1]] [expr {$y + 0.62}]
core::stack 4 5 [core::x 1 [expr {[lindex $cas_line 0] + 0.1}]] [expr {$y - 0.4}] [core::x 1 [expr {[lindex $cas_line 1] - 0.1}]] [expr {$y + 0.4}] 0.1 0.1

# vb1 up the axis from the ladder's feed to stage 1, crossed at the run
# from the channel, which reaches as far left as right
lassign [lna::pin_of xstage1 vb1] x y
core::rect metal3 [expr {$axis - 0.3}] 2.5 [expr {$axis + 0.3}] 4.4
core::rect via3 [expr {$axis - 0.2}] 3.9 [expr {$axis + 0.2}] 4.3
core::rect metal4 [expr {$axis - 0.25}] 3.84 [expr {$axis + 0.25}] $y
core::rect metal4 [core::x -1 $reach] [lindex $vb1_run 0] [core::x 1 [lindex $vb1_line 1]] [lindex $vb1_run 1]

# ----------------------------------------------------------------------------
# Bias channel
# ----------------------------------------------------------------------------

# vb1 from the DAC down to its run, and onto Cb1's top plate
lassign [lna::pin_of xdac ib1] x y
core::rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 89.0
core::rect metal4 [core::x 1 [lindex $vb1_line 0]] 88.4 [expr {$x + 0.2}] 89.0
core::rect metal4 [core::x 1 [lindex $vb1_line 0]] [lindex $vb1_run 0] [core::x 1 [lindex $vb1_line 1]] 89.0
core::rect metal6 [core::x 1 [expr {$block + 0.6}]] 89.2 [core::x 1 [expr {$block + 2.6}]] 95.0
core::stack 4 6 [core::x 1 [expr {$block + 0.9}]] 89.5 [core::x 1 [expr {$block + 2.3}]] 90.5 0.35 0.35
core::rect metal4 [core::x 1 [expr {$block + 0.55}]] 88.4 [core::x 1 [expr {$block + 2.65}]] 90.85

# vb2 from the DAC to Cb2 and up its line to the vb2 run
lassign [lna::pin_of xdac ib2] x y
core::rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 92.2
core::rect metal4 [core::x 1 [lindex $vb2_line 0]] 91.6 [core::x 1 [expr {$block + 44.0}]] 92.2
core::rect metal4 [core::x 1 [lindex $vb2_line 0]] 91.6 [core::x 1 [lindex $vb2_line 1]] [expr {[lindex $vb2_run 1] + 0.1}]
core::rect metal6 [core::x 1 [expr {$block + 41.6}]] 90.3 [core::x 1 [expr {$block + 43.6}]] 95.0
core::stack 4 6 [core::x 1 [expr {$block + 41.9}]] 90.6 [core::x 1 [expr {$block + 43.3}]] 91.6 0.35 0.35
core::stack 1 4 [core::x 1 [expr {[lindex $vb2_line 0] + 0.05}]] [expr {[lindex $vb2_run 0] + 0.05}] \
    [core::x 1 [expr {[lindex $vb2_line 1] - 0.05}]] [expr {[lindex $vb2_run 1] - 0.05}] 0.05 0.05

# cas from the switch down its line to the stage 1 strap, and left along
# its run above the outputs
lassign [lna::pin_of xswitch cas] x y
set cas_y [lindex [lna::pin_of xstage1 cas] 1]
core::rect metal4 [core::x 1 [lindex $cas_line 0]] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
core::rect metal4 [core::x 1 [lindex $cas_line 0]] [expr {$cas_y - 0.5}] [core::x 1 [lindex $cas_line 1]] \
    [expr {max($y + 0.3, [lindex $cas_run 1])}]
core::rect metal4 [core::x -1 $reach] [lindex $cas_run 0] [core::x 1 [lindex $cas_line 1]] [lindex $cas_run 1]

# ----------------------------------------------------------------------------
# Stage 1 drains to the coupling caps and the d1 pins
# ----------------------------------------------------------------------------

foreach {half side} {p -1 n 1} {
    lassign [lna::pin_of xstage1 d1$half] x y
    set distance [expr {abs($x - $axis)}]
    set edge [expr {$y + 0.5}]
    core::mirror metal4 $side [expr {$distance - 0.5}] [expr {$edge - 0.5}] [expr {$distance + 0.5}] [expr {$edge + 0.4}]
    core::mstack 4 7 $side [expr {$distance - 0.95}] [expr {$edge + 0.4}] [expr {$distance + 0.95}] [expr {$edge + 2.3}]
    core::mirror metal7 $side [expr {$distance - 1.0}] [expr {$edge + 0.05}] [expr {$distance + 1.0}] 106.0
    core::mirror metal7 $side 11.0 103.0 20.5 106.0
    core::mstack 6 7 $side 11.5 103.55 13.4 105.45 0
    core::mirror metal7 $side 18.5 103.0 20.5 $top
    core::mstack 5 7 $side 18.55 [expr {$top - 2.3}] 20.45 [expr {$top - 0.35}]
    lna::pin d1$half metal5 [core::x $side 18.5] [expr {$top - 2.0}] [core::x $side 20.5] $top
}

# ----------------------------------------------------------------------------
# Coupling bottom plates to the stage 2 gates, Rb2 and vb2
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

# The vb2 run is on Metal1 under a vss Metal2 shield, since the g2 risers
# and the d1 lines cross it. It rises to stage 2's vb2 pin, which is left
# of the axis, and to a stub at the mirror position.
lassign [lna::pin_of xstage2 vb2] x y
set distance [expr {abs($x - $axis)}]
core::rect metal1 [core::x -1 $reach] [lindex $vb2_run 0] [core::x 1 [lindex $vb2_line 1]] [lindex $vb2_run 1]
foreach side {-1 1} {
    set x [core::x $side $distance]
    core::stack 1 3 [expr {$x - 0.25}] [expr {[lindex $vb2_run 0] + 0.05}] [expr {$x + 0.25}] [expr {[lindex $vb2_run 1] - 0.05}] 0.05 0.05
    core::rect metal4 [expr {$x - 0.16}] [lindex $vb2_run 0] [expr {$x + 0.16}] [expr {$y + 0.15}]
    core::rect via3 [expr {$x - 0.1}] [expr {[lindex $vb2_run 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $vb2_run 1] - 0.1}]
}

# The shield leaves gaps at the Rb2 heads and at the vb2 stacks
lassign [lna::terminal xrb2n R1] head
set head [expr {$head - $axis}]
core::rect metal2 [core::x -1 [expr {$head - 1.3}]] 113.9 [core::x 1 [expr {$head - 1.3}]] 115.1
core::both metal2 [expr {$head + 1.3}] 113.9 [expr {$distance - 0.65}] 115.1
core::both metal2 [expr {$distance + 0.65}] 113.9 [lindex $vss_spine 0] 115.1

# The middle shield piece is grounded on stage 2's vss strap just above it
set strap [expr {$stage2_bottom + 0.5}]
core::rect metal3 [expr {$axis - 1.2}] 114.0 [expr {$axis + 1.2}] $strap
core::rect via2 [expr {$axis - 0.8}] 114.3 [expr {$axis + 0.8}] 114.7

# cas from the run down the axis to stage 2
lassign [lna::pin_of xstage2 cas] x y
core::rect metal4 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [lindex $cas_run 1]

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
    core::mirror metal2 $side 6.4 137.7 [lindex $vss_spine 1] 138.3
}

# ----------------------------------------------------------------------------
# Supply taps of the drawn cells
# ----------------------------------------------------------------------------

# Stage 2 vdd on its left edge to the left spine, and vss out of its right
# end into the right spine. Each run has a stub at the mirror position,
# since the d1 lines cross them.
lassign [lna::pin_of xstage2 vdd] x y
set left [lindex $stage2_box 0]
set right [lindex $stage2_box 2]
core::rect metal3 [core::x -1 [lindex $vdd_spine 1]] [expr {$y - 0.18}] [expr {$x + 0.1}] [expr {$y + 0.18}]
core::rect metal3 [expr {2 * $axis - $left}] [expr {$y - 0.18}] [core::x 1 [expr {$reach + 1.5}]] [expr {$y + 0.18}]

lassign [lna::pin_of xstage2 vss] x y
core::rect metal3 [expr {$right - 0.5}] [expr {$y - 0.16}] [core::x 1 [lindex $vss_spine 1]] [expr {$y + 0.16}]
core::rect via2 [core::x 1 [lindex $vss_spine 0]] [expr {$y - 0.1}] [core::x 1 [lindex $vss_spine 1]] [expr {$y + 0.1}]
core::rect metal3 [core::x -1 [expr {$reach + 1.5}]] [expr {$y - 0.16}] [expr {$left + 0.5}] [expr {$y + 0.16}]

# switch: vss strap onto the joined bypass plates, vdd up to the strap
lassign [lna::pin_of xswitch vss] x y
core::stack 3 5 [expr {$x - 2.0}] [expr {$y - 0.2}] [expr {$x + 2.0}] [expr {$y + 0.2}] 0.1 0.1
core::rect metal5 [expr {$x - 2.1}] 131.0 [expr {$x + 2.1}] [expr {$y + 0.3}]
lassign [lna::pin_of xswitch vdd] x y
core::rect metal3 [expr {$x - 1.0}] [expr {$y - 0.2}] [expr {$x + 1.0}] $top

# bypass plates to the vss spine
core::mirror metal5 1 [expr {$block - 2.4}] 110.0 [expr {$block + 0.5}] 114.0
core::mstack 2 5 1 [expr {$block - 2.2}] 110.3 [expr {$block - 0.6}] 113.7 0.1
core::mirror metal2 1 [lindex $vss_spine 0] 110.2 [expr {$block - 0.5}] 113.8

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

lna::pin vdd metal3 [core::x -1 [lindex $vdd_spine 1]] [expr {$top - 2.0}] [core::x -1 [lindex $vdd_spine 0]] $top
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
