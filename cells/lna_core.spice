* ============================================================================
* lna_core.spice  Shunt-feedback cascode LNA core with gain range
* ============================================================================

.subckt lna_core inp inn outp outn ldp ldn vbias vcas range_lo vdd vss

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------

* C1 1.5 pF, tuned with Lg for the match. Its bottom plate is on the gate
* side, where it adds to Cgs. On the pad side S11 at 4.9 GHz was 0.6 dB
* worse and the ripple 0.2 dB larger.
xc1p    inp       gatep     cap_cmim                w=32u     l=32u
xc1n    inn       gaten     cap_cmim                w=32u     l=32u

* About 3.6 kohm from each input to vss damps the loop below 0.5 GHz, where
* C1 and Cf leave the input nearly lossless and Rollett K fell to 0.33.
xrinp   inp       vss       vss       rhigh         w=0.5u    l=1u
xrinn   inn       vss       vss       rhigh         w=0.5u    l=1u

* 33 kohm gate feed from the replica
xrbp    vbias     gatep     vss       rhigh         w=0.5u    l=10u
xrbn    vbias     gaten     vss       rhigh         w=0.5u    l=10u

* ----------------------------------------------------------------------------
* Cascode pair
* ----------------------------------------------------------------------------

* Each multi-finger device is one drawn finger with m, so that it carries
* the outer fringe of every finger (the kit divides it by ng) and the
* junction areas of a finger between shared diffusions.

* M1 7.8 mA at code 8 (tt), gm/ID 10.4, 15.25 times the replica
xm1p    drainp    gatep     vss       vss           sg13_lv_nmos  w=3.2u    l=0.13u  m=122  as=0.608p ad=0.608p ps=3.58u pd=3.58u
xm1n    drainn    gaten     vss       vss           sg13_lv_nmos  w=3.2u    l=0.13u  m=122  as=0.608p ad=0.608p ps=3.58u pd=3.58u

* M2 in an isolated p-well with its bulk on the source, even fingers so that
* every drain is shared. Its width is set by VGS2, not by out_core. VGS2 and
* the VDS that M1 needs must fit under vcas, which stays 0.15 V below vdd at
* ss_hot and code 15 and clips 0.11 V below vdd at ss_cold. At 400 um M1 kept
* only 43 mV above VDS,sat at ss_cold and code 13.
xm2p    outp      vcas      drainp    drainp        sg13_lv_nmos  w=4u      l=0.13u  m=110  as=0.76p ad=0.76p ps=4.38u pd=4.38u
xm2n    outn      vcas      drainn    drainn        sg13_lv_nmos  w=4u      l=0.13u  m=110  as=0.76p ad=0.76p ps=4.38u pd=4.38u

* isolation wells of M2, as drawn
xiso2p  drainp    vdd       vss                     isolbox       w=7.91u   l=59.68u
xiso2n  drainn    vdd       vss                     isolbox       w=7.91u   l=59.68u

* vcas decoupling, bottom plate on vss
xccas   vcas      vss       cap_cmim                w=52u     l=52u

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

* RL 50 ohm carries all of M2's current. A PMOS bleed that carried a quarter
* of it put 1.1 + j1.0 mS and 6% of the output noise on out_core at tt, and
* removing it gave 1.4 dB more at code 15.
xrlp    outp      ldp       vss       rsil          w=4u      l=27.5u
xrln    outn      ldn       vss       rsil          w=4u      l=27.5u

* ----------------------------------------------------------------------------
* Shunt feedback
* ----------------------------------------------------------------------------

* Rf 415 ohm, Cf 0.73 pF. The closed-loop gain approaches Rf over the source
* resistance, so Rf sets the ceiling that the core gain is pressed under.
* At 500 ohm, with the follower's wire loads, flatness reached 1.0 dB at
* ff_cold, where the gain rises toward the tank's peak above the band, and
* 0.87 dB at ss_hot_rc, where it falls; 415 ohm lowers the loop gain and
* holds both under 0.9 dB, and the trim picks a higher code for the gain.
xrfp    outp      feedp     vss       rppd          w=2u      l=2.9u
xrfn    outn      feedn     vss       rppd          w=2u      l=2.9u
xcfp    gatep     feedp     cap_cmim                w=22u     l=22u
xcfn    gaten     feedn     cap_cmim                w=22u     l=22u

* ----------------------------------------------------------------------------
* Low-range load branch
* ----------------------------------------------------------------------------

* RL_lo 140 ohm is rppd like Rf and Rf_lo, so that rsil's temperature
* coefficient stays out of the step. With 0.29 pF and a 31 ohm switch at
* ss_hot, the branch is kept light because its off-state load costs gain and
* S11 in the high range, and the feedback branch below sets most of the step.
xrllp   outp      loadtopp  vss       rppd          w=4u      l=2u
xrlln   outn      loadtopn  vss       rppd          w=4u      l=2u
xclp    loadtopp  loadswp   cap_cmim                w=14u     l=14u
xcln    loadtopn  loadswn   cap_cmim                w=14u     l=14u

xmslp   loadswp   rangeon   vss       vss           sg13_lv_nmos  w=4u      l=0.13u  m=7    as=0.76p ad=0.76p ps=4.38u pd=4.38u
xmsln   loadswn   rangeon   vss       vss           sg13_lv_nmos  w=4u      l=0.13u  m=7    as=0.76p ad=0.76p ps=4.38u pd=4.38u
xrhlp   loadswp   vss       vss       rhigh         w=0.5u    l=20u
xrhln   loadswn   vss       vss       rhigh         w=0.5u    l=20u

* ----------------------------------------------------------------------------
* Low-range feedback branch
* ----------------------------------------------------------------------------

* Rf_lo 65 ohm, switch 15 ohm at ss_hot. The branch spans Rf and Cf, from
* out_core to the gate, so the two 0.73 pF coupling caps do not add in
* series with Cf. Across Rf alone it gave 1.5 dB less step.
xrflp   outp      fbtopp    vss       rppd          w=3u      l=0.5u
xrfln   outn      fbtopn    vss       rppd          w=3u      l=0.5u
xcfap   fbtopp    fbswp     cap_cmim                w=22u     l=22u
xcfan   fbtopn    fbswn     cap_cmim                w=22u     l=22u
xmsfp   fbswp     rangeon   fbbotp    vss           sg13_lv_nmos  w=4u      l=0.13u  m=15   as=0.76p ad=0.76p ps=4.38u pd=4.38u
xmsfn   fbswn     rangeon   fbbotn    vss           sg13_lv_nmos  w=4u      l=0.13u  m=15   as=0.76p ad=0.76p ps=4.38u pd=4.38u
xcfbp   gatep     fbbotp    cap_cmim                w=22u     l=22u
xcfbn   gaten     fbbotn    cap_cmim                w=22u     l=22u

* Both channel ends sit at vss, so the switch gets the full supply as drive
xrhfap  fbswp     vss       vss       rhigh         w=0.5u    l=20u
xrhfan  fbswn     vss       vss       rhigh         w=0.5u    l=20u
xrhfbp  fbbotp    vss       vss       rhigh         w=0.5u    l=20u
xrhfbn  fbbotn    vss       vss       rhigh         w=0.5u    l=20u

* ----------------------------------------------------------------------------
* Range buffer
* ----------------------------------------------------------------------------

* second stage drives about 0.2 pF of switch gates
xmbn1   rangeb    range_lo  vss       vss           sg13_lv_nmos  w=1u      l=0.13u  ng=1
xmbp1   rangeb    range_lo  vdd       vdd           sg13_lv_pmos  w=2u      l=0.13u  ng=1
xmbn2   rangeon   rangeb    vss       vss           sg13_lv_nmos  w=2u      l=0.13u  m=2    as=0.38p ad=0.38p ps=2.38u pd=2.38u
xmbp2   rangeon   rangeb    vdd       vdd           sg13_lv_pmos  w=2u      l=0.13u  m=4    as=0.38p ad=0.38p ps=2.38u pd=2.38u

.ends lna_core
