.. ----------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==================
1 Design failures
==================

Each failure met while the first cut was designed is noted below with its
cause and its fix. Figures are schematic, at the corner named. Those in
sections 1.1 to 1.3 come from the block testbenches used while each block was
designed, which are not kept in the repository. Those in sections 1.4 and 1.5
come from signoff sim of the named bench on 2026-12-21.

1.1 Ladder synthesis left negative capacitors
=============================================

The exact second-order 0.5 dB Chebyshev values for the 6.8 to 9.0 GHz ripple
band need an external Q of 5.0 at the gate resonator. The degenerated gate
(Ls 0.7 nH, 1.2 mA) has a Q of only 4.3, so the textbook synthesis left
negative shunt capacitors. The values were started from the prototype and
tuned in a lossy model with Q 15 coils and cap_cmim at ±10%, then shifted in
ngspice. The cell holds them only for that termination.

1.2 Level-shifted replica was too slow
======================================

A level shift between the replica's drain and its gate (an rppd with a small
sink) was tried so that the replica's drain would sit where Mn1's drain sits.
It left vb1 with about 60 kohm of source impedance into its bypass
capacitor, which would have spoiled the turn-on settling, while the ratio
spread stayed about the same. The plain cascoded replica with its cascode
gate at vdd was kept. Its ratio error is largest at ff_cold (about +2.6%),
where the replica cascode enters triode.

1.3 Plain DAC mirror lost 3 to 6% to drain voltage
==================================================

A plain NMOS mirror from the reference diode into the PMOS diode differed
from its diode by 3 to 6% through the drain-voltage difference, and a single
PMOS output device of eight times the area still moved 1.4% over the output
range at 1.08 V. Every mirror branch was made a self-cascode pair, a long
device at the rail with a wide short device above it, which holds each
output within 1% from 0.45 V to vdd - 0.25 V.

1.4 Search transient stopped at 4 fs
====================================

The first trim-search transient of the whole LNA (gain bench, tt) stopped at 4 fs with
"timestep too small" at the package node vdd_pkg, with and without Gear
integration. The default abstol of 1 pA is too tight for the 3 mA branch
current of the 3 nH package coil. abstol = 1e-10 in the [spice] options of
signoff/lna.toml cleared it at every corner. The switch testbench met the
same stop with Gear integration and ran with trapezoidal integration.

1.5 Gain 4.5 dB above the target at the nominal code
====================================================

Put together, the blocks gave 33.0 dB at 7.9 GHz at code 5 (trim_range
bench, tt), so the search pinned at code 0. The ladder's voltage gain to the gates is about
12 dB, more than the 6 to 8 dB assumed when the stages were sized. The tank
2 loading rppd was cut from 0.62 to 0.36 kohm, which lowers its loaded Q
from 1.7 to about 1.1 and puts the typical corner at code 5, 28.9 dB
(trim_range bench, tt). The
band also became flatter.

==================================
2 Design failures of the drawn core
==================================

Each failure met while the core was drawn, extracted and closed over the
corners is noted below with its cause and its fix.

2.1 Rail devices missing from the DAC array
===========================================

Only one rail device (T) of 90 was placed in the first DAC array, and DRC
still passed. A picture of the GDS showed it. Magic refuses to place a
generated device on an identical instance, so each new generator landed on
the first one at the origin, and the placement procedure went on without a
word. The fix places every generator away from the origin, and the
placement procedure now fails when the instance it asked for is missing.

2.2 Metal too small at via stacks
=================================

Magic paints each metal of a via stack only as large as the cut area. That
misses the 50 nm end cap of Via1 to Via4 and the 0.144 um² minimum area of
Metal2 and Metal3 (rules M2.d and M3.d in stage 2 and the switch, M2.d at
the DAC's gate jumpers). The stack procedure now grows every metal around
its cuts, and small landing pads are at least 0.5 um long.

2.3 Metal1 spacing at the edges of the DAC
==========================================

The tie column beside the mirror array was placed from the array's nominal
width rather than from the last unit's diffusion, so it came 0.03 um from a
drain strip (M1.b). In the bit switches the PMOS pass device was wired at
the NMOS device's terminal positions, because the cache of terminal offsets
was keyed by size and both devices share it. The column moved out by
0.3 um, and the cache key now holds the device kind.

2.4 Coupling between the two halves of stage 2
==============================================

The first drawn stage 2 coupled g2p to g2n by 8.4 fF, because Metal2 gate
stubs of the two nets ran side by side at 0.25 um and the two gate buses
were 0.35 um apart. The upper bus now lands directly on the gate tails and
the lower bus is reached from below, which gives 4.2 fF, about half of it
in the device itself. The cascode drains had 9.8 fF to their sources
through the generator's Metal2 on every column. They now leave on Metal1,
which gives 5.4 fF.

2.5 Switch row not judged with schematic loads
==============================================

The switch's rise-time bench first loaded cas with lna_stage1 and
lna_stage2 taken from their schematics. The spec check does not judge a row
whose deck uses cells with no layout in that configuration, so the row
stayed unjudged. The bench now loads cas with kit transistors of the stage
sizes, wired and biased as in the LNA, and with 47 fF of estimated cas
wiring (15 fF between the cells and about 16 fF inside each stage).

2.6 Gates of stage 1 shorted in LVS
===================================

Two gate straps of different nets shared each gap between fingers, with
their Via1 cuts 0.22 um apart, and Magic merges cuts that close into one
contact when it reads the GDS back, which shorted g1p to g1n. Each gap now
holds one gate strap, and via cuts of different nets stay more than
0.22 um apart in every cell. The straight drain-to-source stripes also left
x1 in many pieces until x1p and x1n got straps across the row.

2.7 First draw of stage 1 overloaded the RF nodes
=================================================

The first drawn stage 1 coupled g1p to g1n by 13.7 fF and d1 to x1 by
12 fF. In the whole LNA at tt the trim moved from code 4 to 9 and the gain
ripple grew from 0.85 to 3.2 dB. Separate buses, one gate strap per gap,
crossovers at the row centre, staggered vias, half-height contacts and one
gate contact row brought the extraction to about 12 fF more on each gate
and 15 fF more on each drain than the schematic. A grounded shield between
the bus pairs coupled more and was taken out.

2.8 Ladder and tank 1 detuned by the drawn core
===============================================

With every cell extracted, the first cut's ladder gave -7.5 dB of S11 at
the slow corners, and the gain fell by 3.9 dB across the band in stage 1
alone, because the extra gate and drain capacitance moved the gate
resonator and tank 1 down. The ladder was synthesised again against the
measured gate impedance of the extracted pair, and tank 1 was tuned above
the band centre (LD1 4.3 nH, Rb2 0.36 kohm) with LD2 at 4.6 nH. S11 is
-16.8 dB or better and the in-band ripple 1.1 to 1.5 dB at every corner.

2.9 Trim range used up at the crossings
=======================================

At ss, 1.08 V and 85 C with rppd and cap_cmim at bcs, the first cut picked
code 15, and the top codes added only 0.1 dB each. Stage 2 ran at 45 uA per
1 um finger and was velocity saturated there. At 1.5 um fingers and the
current density of stage 1 the range at ss_hot grew from 5.5 to 7.2 dB
(trim bench, signoff sim, extracted), and 6.8 dB once the DAC's base grew
to 13 units (section 2.14, CI run of 2026-12-22).

2.10 Replica ratio with wide cascodes
=====================================

Stage 2 at 1.5 um fingers was first drawn with cascodes 1.5 times as wide
as the pair, and its replica ratio reached 1.058 at ff_cold. The replica's
cascode is in triode at 1.32 V, so its drain sits near the replica's gate
while the pair's drain sits at vdd less the cascode's Vgs, and the wider
cascode raised that drain further. The cascodes are now as wide as the
pair (ratio 1.050 at ff_cold). The ratio rows of both stages allow one trim
step at code 5, as the DAC's row does.

2.11 Settling after the turn-on kick
====================================

With everything extracted, the envelope at ff_cold stood 10% high from 3 to
5.5 ns after the Vctrl edge, and settling took 4.8 ns. The Mn1/Mn2 gates
were kicked by 70 mV and recovered through Rb1 (10 kohm) into about
150 fF of gate node with a time constant of about 2.5 ns. Rb1 was lowered
to 6 kohm, which gives 1.7 ns of settling and costs under 0.1 dB of noise
figure.

2.12 Common-mode mu counted the chip's ground bounce
=====================================================

With the extracted core the common-mode two-port fell to μ = 0.89 at
30 GHz (stability bench, ss_hot), with 8 dB of common-mode gain there. The
termination of port 2 returns to the on-chip ground, but its voltage was
taken against board ground, so the bounce of the on-chip ground on its
1 nH coil, 12 dB above the input at 30 GHz, counted as output signal. Each
port's voltage is now taken against its own return. The common-mode gain at
30 GHz is then -21.6 dB and μ 1.17 (ss_hot). Before the cause was found, a
shunt cap_cmim at ladder node 1 was removed, which the ladder does without.

2.13 CI time on the extracted core
==================================

The first signoff run with every drawn cell extracted took 15 minutes for
signoff/lna.toml alone, most of it in about a hundred trim searches. The
search transient was cut from 2.77 to 2.01 ns and the bracket is narrowed
by interpolation in the log of the bias current, so a search takes four
transients instead of six. The crossings' margin rows run without mismatch
in CI and with 8 samples in make crossings.

2.14 Largest trim step above 1 dB under mismatch
================================================

With the stage 2 pair out of velocity saturation, the gain rose with bias
current by up to 1.2 dB per dB at the lowest codes, and the 16-code sweep
of make mc gave a largest step of 1.006 dB in one of four mismatch samples
at tt (0.93 dB without mismatch). The DAC's base went from 12 to 13 units
on each output, with the reference diode at 16 fingers so that code 5 still
gives 45 uA. The largest step without mismatch is then 0.86 dB at tt.

2.15 Settling at fast transistors with slow passives
====================================================

At ff, 1.32 V and -20 C with rppd and cap_cmim at wcs, the trim picks
code 3, and the envelope stood 10% high until 5.06 ns after the edge, which
missed the settling row there (make crossings). vb1 and vb2 themselves
moved by 6 to 12 mV, driven by the turn-on kick through Rb1 and by the
package ring through the junctions of the DAC's output devices to vdd, and
recovered over about 4 ns. The bias bypass capacitors grew from 340 fF to
2.1 pF each, which gives 1.9 ns there.

3 Design failures of the model
==============================

The failures below were met while the behavioural model and its block runs
were built. Figures come from signoff sim of the model_blocks and model
benches on 2026-12-22, with the drawn cells extracted, at the corner named.

3.1 Ladder block read 0.5 dB high
=================================

With the drains of stage 1 at vdd, the ladder's transfer to the gates read
9.92 dB at tt and 7.9 GHz, and the product of the blocks stood 0.5 dB above
the whole LNA. The Miller load of the cascoded pair on the gate resonator
depends on the drain load. The ladder block now feeds the drains into
lna_load1, itself loaded by stage 2, and reads 9.44 dB. The product of the
three blocks then lies within 0.05 dB of the transistors at tt and ss_cold.

3.2 Tank fitted to the transimpedance tilted the band
=====================================================

The transimpedance from the stage 1 drain current to the stage 2 gates,
fitted as a parallel tank, gave an f0 of about 10.1 GHz, because the drain
current itself falls by 2.7 dB across the band while V/i rises by as much.
The model's band was then tilted by about ±1.4 dB. The tank's f0 and Q are
now fitted to the stage's voltage gain over the magnitude of gm at 7.9 GHz,
so the tank carries the frequency shape of the whole stage, and its R is set
by the magnitude at 7.9 GHz as before.

3.3 Stage current ratio from grounded sources
=============================================

The DAC block, whose stages have their sources on vss, gave a stage 1 copy
ratio of 26.53 at tt. With the sources on the degeneration coils the stage
carries 3% less (25.79), which is the ratio that the model takes from the
stage 1 block. The DAC block's ratio is still printed (dac1_stage_ratio).

3.4 Stage 2 kick lost in the ring
=================================

The turn-on transient of stage 2 is read from the current in its load coils,
where the tank ringing and the package ring at about 134 MHz leave ±2.8% of
residual. No exponential decay stands out of it, so the fit sets the kick's
amplitude to 0 and prints kick2_resolved = 0. The model then settles on the
stage 1 kick alone, 1.49 ns against 1.15 ns on the transistors at tt.

3.5 OpenVAF traps
=================

A local variable named root gave parse errors and then an internal error of
OpenVAF, which reserves the name. OpenVAF also compiles for the host's own
processor unless told otherwise, so make model and the unit tests pass
--target_cpu generic, and the compiled model runs on any x86-64 host.

3.6 Static compression missed the output swing
==============================================

The first cut took each stage's saturation current from a .dc sweep of its
gate voltage, which sees only the input pair. The model's input 1 dB
compression point then read -14.5 dBm at tt, against about -17.8 dBm for
the transistors with a 7.9 GHz tone (gain 0.93 dB down at -18 dBm, signoff
sim runs of 2026-12-22 at code 6), because the drain swing of the cascodes
into the tanks compresses first. Each stage block now drives its gates with
a 7.9 GHz tone that steps from 1% to 100% of 1.6 V in 15 steps of 1 ns and
reads the tank's fundamental at the end of each step, and the tanh's
saturation current is set so that its fundamental compresses by 1 dB at the
same amplitude. At tt the stage 1 point moved from 0.72 to 0.40 V and stage
2's from 0.75 to 0.62 V.

====================================
4 Design failures of the trim search
====================================

Each failure met while the trim search and its benches were built is noted
below. The runs are signoff sim runs of the named bench at tt on 2026-12-22.

4.1 Icarus ran backwards at short output delays
===============================================

With a d_cosim output delay of 10 ps or 100 ps, every closed-loop run printed
20 to 50 "time reversal" errors from the Icarus shim. A controller output
cuts the analog step where it changes, and when ngspice then rejects a step,
Icarus has already run past the time that ngspice returns to. Every output
of the controller now leaves it 1 ns after its own time, and the runs on the
model and on the transistors printed none. The trim code therefore reaches
the LNA 1 ns after the clk edge, and the deciding window starts averaging
955 ns after the change rather than 960 ns.

4.2 The operating point had code 0
==================================

d_cosim holds every output at 0 for the operating point, so the first runs
started at code 0 and stepped to code 6 at t = 0, which the DAC then needed
a microsecond to follow. The bench controller sends each trim bit relative to
the reset code, and the deck inverts trim2 and trim1 back, so the operating
point has code 6, as rst_n low from t = 0 gives on the chip.

4.3 busy decoded from two state bits
====================================

The first RTL decoded busy as state != IDLE. The step from the first trial
(state 01) to the decisions (state 10) moves both bits, so the decode can
glitch low in hardware, which a controller would take as the end of the
search. busy now has its own flop, set by start and cleared with the last
decision. search_reset, search_logic and the flow were run again on it.

4.4 A dummy clock load failed the parasitic check
=================================================

The flow's clock tree added an inverter (clkload0) as a dummy load whose
output is connected to nothing. OpenSTA lists it as an unannotated driver,
and the flow bench, which fails on any driver without parasitics, stopped.
The bench now accepts an unannotated driver only when the routed netlist
connects its output to no net, and prints how many it accepted.

4.5 The DAC had not settled by the next window at ss_cold
=========================================================

The plan decided each bit in the window after its code change, 955 ns
later. The code-step bench at ss_cold (signoff sim, 2026-12-22) found vb1
and vb2 0.120 of a step short of their settled values there after the change
6 to 8, against the project's limit of 0.1 step. ss_hot gave 0.022 and
ff_cold 0.003. Turning the MSB group on shares the gates of its eight units
with pbias, which only the 5 uA diode recharges, and the diode is slowest at
ss_cold. Each bit is now decided one window later: the window after a change
only lets the DAC settle, and the decision reads the next, 1954 ns after the
change. A search takes 9 or 11 symbols in place of 5 or 6.

4.6 CI over 30 minutes
======================

With the function rows in closed loop and the code-step bench, .ci/run took
1512 s and then 1859 s on 8 cores in two clean clones of 2026-12-22, the
second over the 30 minutes allowed. The sign-off of signoff/lna.toml held
9129 s of runs, 1141 s on 8 cores if none waited, but signoff started them in
the order of the rows, so the four code-step runs (about 235 s each) started
only after 954 s, when every other run had begun. The project rows now come
longest first (code_step, settling_cm_open, then the rest), so those runs
start beside the function runs.

That order gave 1892 s in the next clean clone, with other work on the
machine. The planted faults run side by side with about two jobs each, so
the DAC fault's four model runs took two rounds of about 290 s. Half of each
model run was a transistor turn-on that repeats the settle bench at the same
code. The model bench no longer runs it, the datasheet's model table takes
the transistors' settling from the settle bench of the same run, and the
records bench runs its own. A model run at tt then took 174 s in place of
about 290 s, with the same figures.

===================================
5 Design failures of the drawn macro
===================================

Each failure met while lna_core was drawn and signed off is noted below,
from make layout and signoff runs of signoff/lna_core.toml on 2026-12-22.

5.1 Children in one Magic session
=================================

Reading the four cells' GDS into one Magic session clashes on the names of
the generators' device cells, which every cell's own run names alike. The
macro draws its four cells again in its own session from their scripts. A
KLayout XOR of the cells so drawn against their own GDS showed no
difference. The scripts then met three traps of one shared interpreter. A
`load` of the parent after `select top cell` in a child kept the child as
the edit cell, so instances landed in the wrong cell, until `select clear`
was added first. A bare `snap` called Magic's own command and placed both
stages at x = 0. A procedure named lna::instance hid Magic's `instance`
inside the namespace and broke lna::device, so it is lna::child. The DAC's
script also sets a global `source`, so the macro keeps its own variables in
its namespace.

5.2 EXTBlock and the LEF outline
================================

Magic leaves EXTBlock out of the GDS of an rppd. The macro writes a small
GDS cell of EXTBlock rectangles and reads it back read-only. Its 5 nm
placeholder at the origin stretched the LEF's SIZE, so the macro's lower
left corner is now its origin.

5.3 DRC and LVS of the wiring
=============================

The first extraction reported "port n1p lacks 1 cap_cmim top plate": the
connector to C12 assumed the MIM's 0.6 um inset, and the top plate is
inset 0.8 um. Stacks on the rppd terminals doubled the generator's own
Via1 (V1.a, V1.b) and now start at Metal2. The guarded PMOS of the loading
left its lower gate pad below the Metal2 minimum area (M2.d), and the pad
is extended. TopVia1 needs 0.32 um of TopMetal1 beyond Magic's via5 area,
so stacks through it grow by 0.35 um, and joins are squared off (M4.b,
TM2.b).

5.4 Floating-net ties in the noise budget
=========================================

signoff ties each floating net of an extraction to ground through 1e15 ohm
(Rfloat0 to Rfloat5 in lna_core). The noise budget found these resistors
in no group and stopped. A plain resistor of 1e12 ohm or more is now such
a tie, in the group of shorted dummies, and adds nothing measurable.

5.5 Noise amplitudes taken as powers
====================================

The first noise budget added ngspice's per-device noise vectors as they
were, and the sum missed the total output noise by a factor of about
5e8. The vectors are amplitude densities in V/rtHz, and each is now
squared before it is added.

5.6 Gain at the band edge on the macro
======================================

The schematic leaves carried estimated wire loads (3 to 5 fF a node, 15 fF
on cas). Without them and before the macro was drawn, the lowest in-band
gain at tt fell from 27.66 to 26.43 dB and the search picked code 5. On
the macro's extraction the same bench gave 26.71 dB at code 6, with 28.40
dB at 7.9 GHz, so the routing stands in for the estimates. Every row was
judged on the macro as drawn, with no retuning of the ladder or tanks.

5.7 Trim range at the ss_bcs crossing
=====================================

make crossings on the macro (2026-12-22) found the trim search logic
pinned high at the crossing of slow transistors with fast passives: code
15 still read below the 28.95 dB threshold, and the pulse gain was 28.73
dB. On the macro every corner needs one or two codes more than on the
schematic leaves with estimated wire loads to reach the target, so its
7.9 GHz gain at a given code is lower. Every row still holds there, and the Python search picks 12
to 13 with 8 samples. The fix, a higher nominal gain or a smaller DAC base,
is not made yet.

====================================
6 Design failures of the trim reach
====================================

The trim must reach the 28.5 dB target with two codes to spare at both ends
at every condition that the kit allows, the mixed passive crossings
included. On the macro as it landed, the 7.9 GHz gain at code 6 spanned
4.14 dB over the eleven conditions of ``make conditions`` (26.00 dB at
ss_mixed to 30.14 dB at ss_cold), the lowest gain at code 13 was 28.46 dB
(ss_mixed) and the highest at code 2 was 27.89 dB (ss_cold). The reach is
the difference of those two, +0.57 dB, against about 2.3 dB that the
untrimmed σ of 0.5 to 0.6 dB takes over 40 samples at both ends. Each
attempt below was judged first by the conditions bench at a fixed code and
by the 16-code sweep, in signoff sim runs of benches/conditions/lna.toml on
copies of the tree on 2026-12-22. The first four ran on the schematic
(whose own reach was +0.59 dB and spread 3.92 dB over nine conditions),
with the DAC current scaled through the reference where the table says so.

6.1 Overdrive programmed by an rppd
===================================

An rppd in series with each replica's source adds I·R to the stages' gate
voltage, so the stage current grows faster than the DAC current and the
steps in dB even out. The rppd's drop follows its own corner, the tanks'
damping follows the same corner, and at ss and 1.08 V the extra current
ran the pairs out of drain voltage, where the top codes stopped adding
gain. The spread grew and the reach fell. Not taken.

===========================  =======  ======  ======  ==========  =========
rppd (DAC current)           Spread   Reach   Range   Largest     NF at
                             (dB)     (dB)    (dB)    step (dB)   code 6
===========================  =======  ======  ======  ==========  =========
none (1.00)                  3.92     +0.59   6.39    0.81        6.76
1u x 2u, 0.6 kohm (0.80)     4.52     +0.63   7.01    0.91        6.81
1u x 4u, 1.1 kohm (0.80)     5.17     -0.21   5.90    0.94        6.56
1u x 7.7u, 2.1 kohm (0.70)   5.89     -1.10   4.51    1.01        6.44
===========================  =======  ======  ======  ==========  =========

6.2 Wider cascodes
==================

At ss_hot and code 15 the cascodes of both stages left the pairs 0.31 V of
drain voltage (operating point of the schematic), about their overdrive,
so the top codes added 0.2 dB each. Cascodes 1.5 times as wide (one
2.25 um finger a replica finger) raised the reach to +0.80 dB at the same
DAC current and +1.20 dB at 0.85 of it, with the spread at 4.17 and
4.27 dB, and NF 7.05 dB at the lower current. Both drawn stages would
have changed for 0.2 to 0.6 dB, so it was not taken.

6.3 Lower current density everywhere
====================================

With the DAC at 0.75 of its current and Rb2 and R2 1.5 times as large to
keep the gain, the pairs ran deeper in moderate inversion, the range grew
from 6.39 to 7.65 dB and the reach to +1.60 dB with the spread unchanged.
Stage 1's lower gm raised the noise figure at code 6 from 6.76 to 7.19 dB
on the schematic, against the aim of no higher noise, so it was not taken.
Stage 2 alone at half its density (a second replica finger) gave +1.39 to
+1.88 dB of reach on the schematic with 0.05 to 0.23 dB more noise.

6.4 Stage 2 at half density on the macro
========================================

Stage 2 with a two-finger replica, R2 at 1.5 kohm and Rb2 at 0.43 kohm
gave +1.44 dB of reach on the extracted macro with the coils of the
landing, but the spread grew to 4.40 dB, the largest step to 0.93 dB, and
a sweep of LD1 and LD2 found no flatness better than 1.45 dB at tt and
1.91 dB over the corners, because the higher loads raise both tanks' Q.
Not taken alone.

6.5 Triode degeneration of the replicas
=======================================

An NMOS in triode (gate at vdd) in each replica's source
programs the overdrive like the rppd of section 6.1, but its resistance
follows the MOS process and heat, not the rppd corner: it rises at ss and
at 85 C, where the pairs' gm at a fixed current is lowest. On the
schematic, with the DAC at 0.8 of its current so that the on current
stayed at 4.48 mA, it cut the spread from 3.92 to 3.20 dB and raised the
reach to +1.64 dB, with NF at code 6 down from 6.76 to 6.63 dB, but the
largest step rose to 0.91 dB and the range at ss and 1.08 V was still cut
by the pairs' drain voltage (3 by 0.5 um device). It was taken together
with the following.

* Stage 2 at half the current density of stage 1 (two replica fingers),
  which gives its pair drain voltage at the top codes.
* The DAC's base N0 from 13 to 15, with the reference diode at N0 + 5
  fingers (I_unit 2.0 uA), and the degeneration at 3 by 0.68 um, so that
  the on current holds the gain with 10% less current in the replicas,
  and the largest step stays near 0.9 dB.
* R2 from 0.59 to 1.1 kohm, for stage 2's gain at its lower current.
* LD1 from 4.3 to 4.7 nH and LD2 from 4.6 to 4.0 nH, found by sweeps of
  both on the extracted macro, which tune tank 1 below the band centre
  and tank 2 above it.

A first cut with the DAC at 2.22 uA a unit, a 3 by 0.5 um degeneration and
LD2 at 3.9 nH passed every row but trim_margin in a signoff run of
signoff/lna.toml on 2026-12-23: one ss_cold sample of 8 picked code 1. Its
reach was +2.35 dB, but the half code below code 2 lay only 1.40 dB under
the target at ss_cold, against the 1.35 dB that the sample's mismatch
added at code 2, where a lower current makes the replicas' mismatch worth
more gain than at code 6. The tt corner also picked code 7, for 317.2 uW.
The final values lower the DAC current and strengthen the degeneration,
which keeps the stage currents while the replicas draw less, and give
1.73 dB there and 1.69 dB above code 13, and 297.8 uW at tt.

The eleven conditions of the final design on the macro are given in the
datasheet, section 7.1.

6.6 Layout of the degeneration and the larger DAC
=================================================

The cells were redrawn for the changes of section 6.5 (make layout and
signoff runs of the four cells' configurations and of lna_core on
2026-12-23), and met the failures below.

* With two replica fingers, the dummy finger beside each Mb2 source had
  its source and drain on rs2 but its gate on vss, and LVS counted it,
  because a dummy is dropped only with all three terminals on one net.
  Each replica dummy's gate now joins its outer contact on rs2.
* Stage 1's new via stacks first used a top-level loop variable named
  level, which the macro's shared Magic session then met as a scalar
  where it keeps an array of that name (section 5.1). The stacks now go
  through the cell's own procedure and leave no global variable.
* With 18 reference and 4 mirror fingers the DAC's reference row reached
  the Metal1 vdd strap, which ran through its last dummy and substrate
  tie. DRC passed because the shapes merged, but LVS shorted iref and vdd
  to the substrate. The strap now steps around the row's end.
* The 1 um wide R2 put its vdd head 0.2 um from the Metal3 feed of P2
  (M3.b), because it was placed from the old body width. Both R2 are now
  centred 10 um from the axis, which also removes a 0.4 um offset from
  the mirror.
* The new devices' first contacts left Metal1 notches of 0.16 um (M1.b)
  and a Metal2 landing of 0.135 um² against 0.144 um² (M2.d).

7 Design failures of the balance and the model
==============================================

Each failure below was met while the macro was made a mirror image and the
model was given its wiring, from the balance bench (signoff sim of the gain
bench) and the model bench on 2026-12-23.

7.1 Macro out of balance
========================

On the macro of commit 4164eca, two 50 ohm sources of equal EMF gave
outputs that differed by 0.22 to 0.23 dB and 3.1 to 3.2 degrees over the
band, and a common-mode input reached the differential output only 41.5 to
42.0 dB under the differential gain, at the four corners. The schematic is
balanced. To find the nets that mattered, each capacitance of the macro's
extraction was replaced by the mean of itself and its mirror image, for
one group of nets at a time, and the balance bench was rerun at tt.

==================  ==============  =============  ================
Nets made mirrored  Amplitude (dB)  Phase (deg)    Rejection (dB)
==================  ==============  =============  ================
none                0.216           3.13           42.0
rf and n1           0.215           3.11           42.4
g1 and s1           0.177           3.05           43.2
d1                  0.037           0.17           53.0
g2                  0.214           2.99           42.3
out                 0.217           3.09           42.1
every net           0.000           0.00           250
==================  ==============  =============  ================

The devices themselves were balanced, and d1 held almost all of the rest.
Stage 1 lay turned by 270 degrees, so its p and n halves alternated along
the axis and its pins left it at positions that are no mirror images. The
d1n route crossed the axis on TopMetal2 and carried 2.1 fF more than d1p
(1.9 fF of it to vss), which detuned one half of tank 1. Stage 1 now lies
across the axis with its row horizontal, brings each half's pins out on
Metal4 risers at mirrored positions, and carries a dummy island opposite
its replica. Every RF device and route of the p half is drawn as the mirror
of the n half, and the bias nets run on the axis or alike on both sides.
The largest difference of a mirrored pair of capacitances fell from
1.87 fF to 0.098 fF, and the bench gave 0.0029 dB, 0.020 degrees and
85.5 dB at tt (commit 5c36dbf).

7.2 Model without the macro's wiring
====================================

The model's block runs combined the extracted stage cells with the passive
groups as schematics, so they missed the macro's wiring on the ladder's and
tanks' nets. At the picked code the model lay 0.27 dB (tt) and 0.16 dB
(ss_hot) from the transistors at 7.9 GHz, and -1.20 to +1.57 dB and -1.28
to +1.67 dB over 7.2 to 8.5 GHz, with its band high. The block runs now
include the macro's wiring, read at run time from the extraction of lna_core
less what the extracted stage cells hold. With it the tt band error fell to
-0.04 to +0.20 dB, still high at 8.5 GHz. Each block was then compared with
the same ratio inside the whole LNA, which placed the rest in tank 1: stage
2's input admittance depends on what its outputs drive, and the stage 1 and
ladder benches had stage 2's outputs tied to vdd. With stage 2 driving its
own tank and the detector load there, the model lay within 0.01 dB of the
transistors at 7.9 GHz and within 0.05 dB over the band at the four
corners (model bench, commit 1a7007f and its merge).

7.3 Balance island in stage 2, not taken
========================================

Stage 2's replica, with its degeneration and ring, sits at the left end of
the cell only, so the cell's outline reached 19.2 um left of the axis and
12.8 um right of it. Its largest mirrored pair of capacitances was 0.087 fF
(x2 to vss). A dummy copy of the replica region at the right end, tied to
vss, with the ring widened to match, made the cell's device layers an exact
mirror and its outline 38.3 by 13.2 um. The cell's largest pair fell only
to 0.067 fF, and the macro's rose from 0.098 to 0.163 fF (d1 to vss),
because each coupling of the replica's nets (vb2, rd2, rs2) reappears on
the other side as one to vss. The balance bench at tt gave 0.0025 dB,
0.039 degrees and 81.2 dB with it, against 0.0029 dB, 0.020 degrees and
85.5 dB without it, both far inside the project's limits. The island cost
86 um² and gained nothing measurable, so stage 2 keeps its replica at one
end. Its pair row mirrors onto itself with p and n exchanged, so every RF
device of the macro still has its mirror image.
