* ============================================================================
* lna_bias.spice
* Constant-gm bias, trim DAC and references for the LNA
* ============================================================================

.subckt lna_bias trim3 trim2 trim1 trim0 vbias vcas vsfn vdd vss

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* Each multi-finger device is one drawn finger with m, so that it carries
* the outer fringe of every finger (the kit divides it by ng) and the
* junction areas of a finger between shared diffusions.

* NMOS pair
xmn1       reference_drain ngate           vss             vss             sg13_lv_nmos  w=3u     l=0.13u  m=2    as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ 28 uA/um, gm/ID 9 and VGS 0.64 V from the table, two fingers against offset
xmn3       ngate           vcas            reference_drain vss             sg13_lv_nmos  w=3u     l=0.13u  m=2    as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ copy of M2r at the same density, so MN1 sees the Vds of M1
xmn2       wide_drain      ngate           wide_source     vss             sg13_lv_nmos  w=3u     l=0.13u  m=16   as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ K = 8 in 3 um fingers as MN1, a larger drop on Rref against offset
xmn4       pgate           vcas            wide_drain      vss             sg13_lv_nmos  w=3u     l=0.13u  m=16   as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ equal Vds on MN1 and MN2 against DIBL

* The cascodes above hold MN1 and MN2 at equal Vds. Without them the Vds
* mismatch follows the supply, and gm x R fell a further 0.9 dB at ss_cold.
* Rref is rsil with rppd in series. At 4 GHz the load is reactive, so the
* gain follows gm rather than gm x RL, and rsil alone (+3100 ppm/K) moved gm
* by -15% at 85 C. A third of it in rsil gives about +1100 ppm/K.
xrref      wide_source     ref_mid         vss                             rsil          w=2u     l=80u           $ about 0.28 kohm
xrrefp     ref_mid         vss             vss                             rppd          w=2u     l=4.65u         $ about 0.6 kohm, with rref 166 uA at code 8 (tt)

* PMOS mirror
* PMOS fingers stay at 3 um in every mirror and leg. Fingers wider than about
* 16 um get a different threshold in this model and break the ratios.
xmp1       ngate           pgate           vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=40   as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ eight units, long L keeps the mirror error below 4% at 1.08 and 1.32 V
xmp2       pgate           pgate           vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=40   as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ eight units, gm/ID 10 from the operating point (table is at L = 0.13 um)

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
* A unit is 7 fingers, so code 15 over code 0 is (60 + 105) / 60 = 2.75. The
* span reaches 1 dB past 13 dB at both ends at every process, and the first
* step, the largest, stays under 0.5 dB. Every finger stays 3 um wide.
xbase      vbias           pgate           vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=60   as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ 8.6 units
xleg3      vbias           leg3            vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=56   as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ 8 units
xleg2      vbias           leg2            vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=28   as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ 4 units
xleg1      vbias           leg1            vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=14   as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ 2 units
xleg0      vbias           leg0            vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=7    as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ 1 unit

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------

xm2r       vbias           vcas            replica_mid     replica_mid     sg13_lv_nmos  w=5.5u   l=0.13u  m=5    as=1.045p ad=1.045p ps=5.88u pd=5.88u  $ M2 / 16, bulk on source as in the core
xisorep    replica_mid     vdd             vss                             isolbox       w=8u     l=6u            $ isolation well of M2r, estimated
xm1r       replica_mid     vbias           vss             vss             sg13_lv_nmos  w=3.2u   l=0.13u  m=8    as=0.608p ad=0.608p ps=3.58u pd=3.58u  $ M1 / 15.25 in the same 3.2 um fingers

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

* follower sink reference
xsfnleg    vsfn            pgate           vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=43   as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ 8.6 units, 168 uA at tt
xsfn       vsfn            vsfn            vss             vss             sg13_lv_nmos  w=4u     l=0.13u  ng=1   as=0.76p ad=0.76p ps=4.38u pd=4.38u  $ one 4 um finger at 47 uA/um, copied 31 times per side

* cascode reference
* vcas tracks VGS2 + VDS1. The trimmed legs are copied at a seventh in single
* 3 um fingers, so the branch follows the code at I_rep/7. An M2 copy at the
* core's density is diode-connected on an M1 copy whose gate is on vcas and
* which sits in triode at the target VDS1 (0.27 V at tt and code 8).
* The start-up senses the diode node (cascode_foot), and rppd with the vcas
* decoupling filters the reference noise off the cascode gates.
xcasbase   cascode_foot    pgate           vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=8    as=0.57p ad=0.57p ps=3.38u pd=3.38u  $ base / 7
xcasleg3   cascode_foot    leg3            vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=8    as=0.57p ad=0.57p ps=3.38u pd=3.38u
xcasleg2   cascode_foot    leg2            vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=4    as=0.57p ad=0.57p ps=3.38u pd=3.38u
xcasleg1   cascode_foot    leg1            vdd             vdd             sg13_lv_pmos  w=3u     l=1u     m=2    as=0.57p ad=0.57p ps=3.38u pd=3.38u
xcasleg0   cascode_foot    leg0            vdd             vdd             sg13_lv_pmos  w=3u     l=1u     ng=1
xm2c       cascode_foot    cascode_foot    cascode_mid     cascode_mid     sg13_lv_nmos  w=4.5u   l=0.13u  ng=1   $ M2 / 98 in width, bulk on source, below M2's density so vcas sits 2 mV lower at ss_hot
xisocas    cascode_mid     vdd             vss                             isolbox       w=6u     l=6u            $ isolation well of M2c, estimated
xm1c       cascode_mid     cascode_foot    vss             vss             sg13_lv_nmos  w=0.90u  l=0.13u  ng=1   $ width sets VDS1
xrcas      cascode_foot    vcas            vss                             rppd          w=0.5u   l=20u           $ about 10 kohm, 45 ns with the decoupling

.ends lna_bias
