* ----------------------------------------------------------------------------
* lna_trim_dac.spice    Four-bit binary bias trim DAC
* ----------------------------------------------------------------------------

.subckt lna_trim_dac iref trim3 trim2 trim1 trim0 ib1 ib2 vdd vss

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------

* Every branch is a self-cascode pair, a long device at the rail and a wide
* short device above it on the same gate. The pair holds each output within
* 1% from 0.45 V to vdd - 0.25 V at 1.08 V. A single device of eight times
* the area still moves by 1.4% over that range.

* reference diode, 20 fingers
XN_REF_LOW       ref_mid       iref     vss           vss  sg13_lv_nmos  w=20u  l=8u   ng=20   $ 1u/8u fingers, 0.5% ratio sigma against the mirror
XN_REF_HIGH      iref          iref     ref_mid       vss  sg13_lv_nmos  w=160u l=1u   ng=20   $ 8u/1u fingers, holds ref_mid near 0.23 V

* 4 of 20 fingers into the PMOS diode, 4.0 uA
XN_MIRROR_LOW    mirror_mid    iref     vss           vss  sg13_lv_nmos  w=4u   l=8u   ng=4
XN_MIRROR_HIGH   pbias         iref     mirror_mid    vss  sg13_lv_nmos  w=32u  l=1u   ng=4

* NMOS dummies
XN_DUMMY1        vss           vss      vss           vss  sg13_lv_nmos  w=1u   l=8u   ng=1
XN_DUMMY2        vss           vss      vss           vss  sg13_lv_nmos  w=1u   l=8u   ng=1

* ----------------------------------------------------------------------------
* PMOS diode
* ----------------------------------------------------------------------------

* two units at unit density, so I_unit = 2.0 uA and 40 uA at code 5
XT_DIODE1        diode_mid1    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1   $ 8 um2 at the rail, 0.65% sigma per unit
XC_DIODE1        pbias         pbias    diode_mid1    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1   $ wide and short, rail device at Vsd 0.13 V
XT_DIODE2        diode_mid2    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_DIODE2        pbias         pbias    diode_mid2    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1

* ----------------------------------------------------------------------------
* Output units
* ----------------------------------------------------------------------------

* base units, N0 = 15 on each output
* Change N0 by adding or removing groups of four lines here. The reference
* diode has N0 + 5 fingers (w = ng x 1u and 8u), so I_unit = 40 uA/(N0 + 5).
XT_IB1_BASE01    ib1_base01    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE01    ib1           pbias    ib1_base01    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE01    ib2_base01    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE01    ib2           pbias    ib2_base01    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE02    ib1_base02    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE02    ib1           pbias    ib1_base02    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE02    ib2_base02    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE02    ib2           pbias    ib2_base02    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE03    ib1_base03    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE03    ib1           pbias    ib1_base03    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE03    ib2_base03    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE03    ib2           pbias    ib2_base03    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE04    ib1_base04    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE04    ib1           pbias    ib1_base04    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE04    ib2_base04    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE04    ib2           pbias    ib2_base04    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE05    ib1_base05    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE05    ib1           pbias    ib1_base05    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE05    ib2_base05    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE05    ib2           pbias    ib2_base05    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE06    ib1_base06    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE06    ib1           pbias    ib1_base06    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE06    ib2_base06    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE06    ib2           pbias    ib2_base06    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE07    ib1_base07    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE07    ib1           pbias    ib1_base07    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE07    ib2_base07    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE07    ib2           pbias    ib2_base07    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE08    ib1_base08    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE08    ib1           pbias    ib1_base08    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE08    ib2_base08    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE08    ib2           pbias    ib2_base08    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE09    ib1_base09    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE09    ib1           pbias    ib1_base09    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE09    ib2_base09    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE09    ib2           pbias    ib2_base09    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE10    ib1_base10    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE10    ib1           pbias    ib1_base10    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE10    ib2_base10    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE10    ib2           pbias    ib2_base10    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE11    ib1_base11    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE11    ib1           pbias    ib1_base11    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE11    ib2_base11    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE11    ib2           pbias    ib2_base11    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE12    ib1_base12    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE12    ib1           pbias    ib1_base12    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE12    ib2_base12    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE12    ib2           pbias    ib2_base12    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE13    ib1_base13    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE13    ib1           pbias    ib1_base13    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE13    ib2_base13    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE13    ib2           pbias    ib2_base13    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE14    ib1_base14    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE14    ib1           pbias    ib1_base14    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE14    ib2_base14    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE14    ib2           pbias    ib2_base14    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BASE15    ib1_base15    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BASE15    ib1           pbias    ib1_base15    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BASE15    ib2_base15    pbias    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BASE15    ib2           pbias    ib2_base15    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1

* bit 3, 8 units on each output
XT_IB1_BIT3_1    ib1_bit3_1    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT3_1    ib1           gate3    ib1_bit3_1    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT3_1    ib2_bit3_1    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT3_1    ib2           gate3    ib2_bit3_1    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT3_2    ib1_bit3_2    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT3_2    ib1           gate3    ib1_bit3_2    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT3_2    ib2_bit3_2    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT3_2    ib2           gate3    ib2_bit3_2    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT3_3    ib1_bit3_3    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT3_3    ib1           gate3    ib1_bit3_3    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT3_3    ib2_bit3_3    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT3_3    ib2           gate3    ib2_bit3_3    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT3_4    ib1_bit3_4    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT3_4    ib1           gate3    ib1_bit3_4    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT3_4    ib2_bit3_4    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT3_4    ib2           gate3    ib2_bit3_4    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT3_5    ib1_bit3_5    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT3_5    ib1           gate3    ib1_bit3_5    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT3_5    ib2_bit3_5    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT3_5    ib2           gate3    ib2_bit3_5    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT3_6    ib1_bit3_6    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT3_6    ib1           gate3    ib1_bit3_6    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT3_6    ib2_bit3_6    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT3_6    ib2           gate3    ib2_bit3_6    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT3_7    ib1_bit3_7    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT3_7    ib1           gate3    ib1_bit3_7    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT3_7    ib2_bit3_7    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT3_7    ib2           gate3    ib2_bit3_7    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT3_8    ib1_bit3_8    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT3_8    ib1           gate3    ib1_bit3_8    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT3_8    ib2_bit3_8    gate3    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT3_8    ib2           gate3    ib2_bit3_8    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1

* bit 2, 4 units on each output
XT_IB1_BIT2_1    ib1_bit2_1    gate2    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT2_1    ib1           gate2    ib1_bit2_1    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT2_1    ib2_bit2_1    gate2    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT2_1    ib2           gate2    ib2_bit2_1    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT2_2    ib1_bit2_2    gate2    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT2_2    ib1           gate2    ib1_bit2_2    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT2_2    ib2_bit2_2    gate2    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT2_2    ib2           gate2    ib2_bit2_2    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT2_3    ib1_bit2_3    gate2    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT2_3    ib1           gate2    ib1_bit2_3    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT2_3    ib2_bit2_3    gate2    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT2_3    ib2           gate2    ib2_bit2_3    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT2_4    ib1_bit2_4    gate2    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT2_4    ib1           gate2    ib1_bit2_4    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT2_4    ib2_bit2_4    gate2    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT2_4    ib2           gate2    ib2_bit2_4    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1

* bit 1, 2 units on each output
XT_IB1_BIT1_1    ib1_bit1_1    gate1    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT1_1    ib1           gate1    ib1_bit1_1    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT1_1    ib2_bit1_1    gate1    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT1_1    ib2           gate1    ib2_bit1_1    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB1_BIT1_2    ib1_bit1_2    gate1    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT1_2    ib1           gate1    ib1_bit1_2    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT1_2    ib2_bit1_2    gate1    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT1_2    ib2           gate1    ib2_bit1_2    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1

* bit 0, 1 unit on each output
XT_IB1_BIT0_1    ib1_bit0_1    gate0    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB1_BIT0_1    ib1           gate0    ib1_bit0_1    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_IB2_BIT0_1    ib2_bit0_1    gate0    vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_IB2_BIT0_1    ib2           gate0    ib2_bit0_1    vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1

* PMOS dummies, one at each row end
XT_DUMMY1        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_DUMMY1        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_DUMMY2        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_DUMMY2        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_DUMMY3        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_DUMMY3        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_DUMMY4        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_DUMMY4        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_DUMMY5        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_DUMMY5        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_DUMMY6        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_DUMMY6        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_DUMMY7        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_DUMMY7        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1
XT_DUMMY8        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=4u   l=2u   ng=1
XC_DUMMY8        vdd           vdd      vdd           vdd  sg13_lv_pmos  w=16u  l=0.5u ng=1

* ----------------------------------------------------------------------------
* Bit switches
* ----------------------------------------------------------------------------

* A bit switches the gates of its units, never their drains, so no switch
* sits in the output path and an off bit has its gates at vdd.

* bit 3
XI3_P            trim3_n       trim3    vdd           vdd  sg13_lv_pmos  w=0.5u l=0.13u ng=1   $ static inverter
XI3_N            trim3_n       trim3    vss           vss  sg13_lv_nmos  w=0.3u l=0.13u ng=1
XS3_N            gate3         trim3    pbias         vss  sg13_lv_nmos  w=1u   l=0.13u ng=1   $ carries gate charge only
XS3_P            gate3         trim3_n  pbias         vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
XS3_OFF          gate3         trim3    vdd           vdd  sg13_lv_pmos  w=0.5u l=0.5u  ng=1   $ long for low leakage into pbias

* bit 2
XI2_P            trim2_n       trim2    vdd           vdd  sg13_lv_pmos  w=0.5u l=0.13u ng=1
XI2_N            trim2_n       trim2    vss           vss  sg13_lv_nmos  w=0.3u l=0.13u ng=1
XS2_N            gate2         trim2    pbias         vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
XS2_P            gate2         trim2_n  pbias         vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
XS2_OFF          gate2         trim2    vdd           vdd  sg13_lv_pmos  w=0.5u l=0.5u  ng=1

* bit 1
XI1_P            trim1_n       trim1    vdd           vdd  sg13_lv_pmos  w=0.5u l=0.13u ng=1
XI1_N            trim1_n       trim1    vss           vss  sg13_lv_nmos  w=0.3u l=0.13u ng=1
XS1_N            gate1         trim1    pbias         vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
XS1_P            gate1         trim1_n  pbias         vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
XS1_OFF          gate1         trim1    vdd           vdd  sg13_lv_pmos  w=0.5u l=0.5u  ng=1

* bit 0
XI0_P            trim0_n       trim0    vdd           vdd  sg13_lv_pmos  w=0.5u l=0.13u ng=1
XI0_N            trim0_n       trim0    vss           vss  sg13_lv_nmos  w=0.3u l=0.13u ng=1
XS0_N            gate0         trim0    pbias         vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
XS0_P            gate0         trim0_n  pbias         vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
XS0_OFF          gate0         trim0    vdd           vdd  sg13_lv_pmos  w=0.5u l=0.5u  ng=1

.ends lna_trim_dac
