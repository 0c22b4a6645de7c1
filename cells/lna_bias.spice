* ============================================================================
* lna_bias.spice
* Constant-gm bias, trim DAC and references for the LNA
* ============================================================================

.subckt lna_bias trim3 trim2 trim1 trim0 vbias vcas vbleed vsfn vdd vss

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* NMOS pair
xmn1       reference_drain ngate           vss             vss             sg13_lv_nmos  w=6u     l=0.13u  ng=2   $ 28 uA/um, gm/ID 9 and VGS 0.64 V from the table, two fingers against offset
xmn3       ngate           vcas            reference_drain vss             sg13_lv_nmos  w=6u     l=0.13u  ng=2   $ copy of M2r at the same density, so MN1 sees the Vds of M1
xmn2       wide_drain      ngate           wide_source     vss             sg13_lv_nmos  w=48u    l=0.13u  ng=16  $ K = 8 in 3 um fingers as MN1, a larger drop on Rref against offset
xmn4       pgate           vcas            wide_drain      vss             sg13_lv_nmos  w=48u    l=0.13u  ng=16  $ equal Vds on MN1 and MN2 against DIBL

* The cascodes above hold MN1 and MN2 at equal Vds. Without them the Vds
* mismatch follows the supply, and gm x R fell a further 0.9 dB at ss_cold.
xrref      wide_source     vss             vss                             rsil          w=2u     l=253u          $ about 0.9 kohm, sets 166 uA and 0.5 mA at code 8 (tt)

* PMOS mirror
* PMOS fingers stay at 3 um in every mirror and leg. Fingers wider than about
* 16 um get a different threshold in this model and break the ratios.
xmp1       ngate           pgate           vdd             vdd             sg13_lv_pmos  w=120u   l=1u     ng=40  $ eight units, long L keeps the mirror error below 4% at 1.08 and 1.32 V
xmp2       pgate           pgate           vdd             vdd             sg13_lv_pmos  w=120u   l=1u     ng=40  $ eight units, gm/ID 10 from the operating point (table is at L = 0.13 um)

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* Current in the vcas branch is sensed, not the voltage on ngate. Because the
* multiplier cascodes take their gate from vcas, ngate can float high while
* no current flows, and a sense on ngate would release too early.
xpullup    sense           vss             vdd             vdd             sg13_lv_pmos  w=0.5u   l=8u     ng=1   $ weak pull-up, about 2 uA at tt
xsense     sense           cascode_foot    vss             vss             sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ outweighs the pull-up once the vcas branch runs
xinject    pgate           sense           vss             vss             sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ pulls pgate low while off, gate at vss once running

* ----------------------------------------------------------------------------
* Trim DAC
* ----------------------------------------------------------------------------

* trim inverters
xinvp3     trim3_bar       trim3           vdd             vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xinvn3     trim3_bar       trim3           vss             vss             sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xinvp2     trim2_bar       trim2           vdd             vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xinvn2     trim2_bar       trim2           vss             vss             sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xinvp1     trim1_bar       trim1           vdd             vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xinvn1     trim1_bar       trim1           vss             vss             sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xinvp0     trim0_bar       trim0           vdd             vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xinvn0     trim0_bar       trim0           vss             vss             sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* Each leg is switched at its gate, to pgate when on and to vdd when off. A
* series switch would eat part of the 0.32 V left above vbias at ss_cold.
xpassn3    pgate           trim3           leg3            vss             sg13_lv_nmos  w=1u     l=0.13u  ng=1
xpassp3    pgate           trim3_bar       leg3            vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xoff3      leg3            trim3           vdd             vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xpassn2    pgate           trim2           leg2            vss             sg13_lv_nmos  w=1u     l=0.13u  ng=1
xpassp2    pgate           trim2_bar       leg2            vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xoff2      leg2            trim2           vdd             vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xpassn1    pgate           trim1           leg1            vss             sg13_lv_nmos  w=1u     l=0.13u  ng=1
xpassp1    pgate           trim1_bar       leg1            vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xoff1      leg1            trim1           vdd             vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xpassn0    pgate           trim0           leg0            vss             sg13_lv_nmos  w=1u     l=0.13u  ng=1
xpassp0    pgate           trim0_bar       leg0            vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1
xoff0      leg0            trim0           vdd             vdd             sg13_lv_pmos  w=1u     l=0.13u  ng=1

* base and binary legs
* The base finger count alone sets the span. A unit is 5 fingers, so code 15
* over code 0 is (base_fingers + 75) / base_fingers: 1.94 at 80 fingers, 2.8
* at 42 and 1.6 at 125. Every finger stays 3 um wide.
.param base_fingers = 80
xbase      vbias           pgate           vdd             vdd             sg13_lv_pmos  w={3u*base_fingers}  l=1u  ng={base_fingers}  $ 16 units
xleg3      vbias           leg3            vdd             vdd             sg13_lv_pmos  w=120u   l=1u     ng=40  $ 8 units
xleg2      vbias           leg2            vdd             vdd             sg13_lv_pmos  w=60u    l=1u     ng=20  $ 4 units
xleg1      vbias           leg1            vdd             vdd             sg13_lv_pmos  w=30u    l=1u     ng=10  $ 2 units
xleg0      vbias           leg0            vdd             vdd             sg13_lv_pmos  w=15u    l=1u     ng=5   $ 1 unit of 21 uA at tt

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------

xm2r       vbias           vcas            replica_mid     vss             sg13_lv_nmos  w=9u     l=0.13u  ng=2   $ drain tied to the M1r gate, denser than M2, so M1r sees 0.28 V to 0.39 V on M1 (tt)
xm1r       replica_mid     vbias           vss             vss             sg13_lv_nmos  w=12u    l=0.13u  ng=3   $ 1/16 of M1 in width, 41 uA/um at code 8, so M1 runs 17.2 times I_rep (tt)

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

* bleed reference
xbleedcopy vbleed          vbias           vss             vss             sg13_lv_nmos  w=6.9u   l=0.13u  ng=3   $ I_rep/2 for four diode units, 2.3 um fingers make up the narrow-width loss
xbleed     vbleed          vbleed          vdd             vdd             sg13_lv_pmos  w=8u     l=0.26u  ng=4   $ four units of the core bleed (2 um, 0.26 um), I_rep/8 each

* follower sink reference
xsfnleg    vsfn            pgate           vdd             vdd             sg13_lv_pmos  w=72u    l=1u     ng=24  $ 4.8 units, 94 uA at tt
xsfn       vsfn            vsfn            vss             vss             sg13_lv_nmos  w=4u     l=0.13u  ng=2   $ VDS,sat 0.2 V, 2 um fingers copied 61 times per side, matches like 10 um at gm/ID 15

* cascode reference
* At 1.08 V the vcas leg leaves saturation and vcas settles 70 to 120 mV
* below vdd, which leaves M1 with 0.24 to 0.28 V of Vds at the slow corners.
xcasleg    vcas            pgate           vdd             vdd             sg13_lv_pmos  w=30u    l=1u     ng=10  $ 2 units, untrimmed
xrcas      vcas            cascode_foot    vss                             rppd          w=0.5u   l=20u           $ about 10 kohm, sets Vds of M1r near 0.35 V at tt
xcasdiode  cascode_foot    cascode_foot    vss             vss             sg13_lv_nmos  w=1.5u   l=0.13u  ng=1   $ VGS of M1 at the same density

.ends lna_bias
