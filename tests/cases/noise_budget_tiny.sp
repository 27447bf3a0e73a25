Tiny LNA for the noise budget tests
* ----------------------------------------------------------------------------
* noise_budget_tiny.sp    Small deck with a flat core, for the budget tests
* ----------------------------------------------------------------------------
* The core is flat and renumbered, as an extraction of lna_core gives it.

.param vdd=1.2

* fixture
Vboard  vdd_board 0         {vdd}
Rpkg    vdd_board vddi      1
Vsp     sp        0         dc 0 ac 1
Rsp     sp        rfp       50     noisy=0
Cdetp   outp      vssi      50f
Lgnd    vssi      0         1n

xdut rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vddi vssi lna

.subckt ind_q15 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*7.9e9*l/15}
.ends ind_q15

.subckt lna rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss
xcore   rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss
+       n1p n1n g1p g1n s1p s1n d1p d1n                          lna_core
xl2     g1p   g1n   ind_q15   l=5.433n
.ends lna

.subckt lna_core rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss
+ n1p n1n g1p g1n s1p s1n d1p d1n
X1 a_12_7# g1p s1p vss sg13_lv_nmos w=1.5u l=0.13u   ; finger of Mn1
X2 s1n g1n a_12_9# vss sg13_lv_nmos w=1.5u l=0.13u
X3 vb1 g1p vss rppd w=1u l=23u
X4 vdd outp vss rppd w=2u l=4.32u                    $ R2p
X5 vss vss vss vss sg13_lv_nmos w=1.5u l=0.13u
X6 rfp n1p cap_cmim w=11.65u l=11.65u
C1 a_12_7# vss 0.8f
C2 g1p vss 1.2f
.ends lna_core

.control
setplot noise1
write noise_budget_tiny_noise.txt all
.endc
.end
