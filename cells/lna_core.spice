* ============================================================================
* lna_core.spice  Shunt-feedback cascode LNA core with gain range
* ============================================================================

.subckt lna_core inp inn outp outn ldp ldn vbias vcas vbleed range_lo vdd vss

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

* M1 7.8 mA at code 8 (tt), gm/ID 10.4, 15.25 times the replica
xm1p    drainp    gatep     vss       vss           sg13_lv_nmos  w=390.4u  l=0.13u  ng=122
xm1n    drainn    gaten     vss       vss           sg13_lv_nmos  w=390.4u  l=0.13u  ng=122

* M2 in an isolated p-well with its bulk on the source, even fingers so that
* every drain is shared. Its width is set by VGS2, not by out_core. VGS2 and
* the VDS that M1 needs must fit under vcas, which stays 0.15 V below vdd at
* ss_hot and code 15 and clips 0.11 V below vdd at ss_cold. At 400 um M1 kept
* only 43 mV above VDS,sat at ss_cold and code 13.
xm2p    outp      vcas      drainp    drainp        sg13_lv_nmos  w=440u    l=0.13u  ng=110
xm2n    outn      vcas      drainn    drainn        sg13_lv_nmos  w=440u    l=0.13u  ng=110

* isolation wells of M2, as drawn
xiso2p  drainp    vdd       vss                     isolbox       w=14.9u   l=60.5u
xiso2n  drainn    vdd       vss                     isolbox       w=14.9u   l=60.5u

* vcas decoupling, bottom plate on vss
xccas   vcas      vss       cap_cmim                w=52u     l=52u

* ----------------------------------------------------------------------------
* Load and bleed
* ----------------------------------------------------------------------------

* RL 58 ohm
xrlp    outp      ldp       vss       rsil          w=4u      l=32u
xrln    outn      ldn       vss       rsil          w=4u      l=32u

* The bleed carries a quarter of the M1 current at high overdrive. A larger
* share held out_core up with a longer RL, but left the bleed at the edge of
* saturation at tt, where its 2.9 mS of output conductance and 100 fF held
* the core gain 1.5 dB lower.
xmblp   outp      vbleed    vdd       vdd           sg13_lv_pmos  w=72u     l=0.2u   ng=36
xmbln   outn      vbleed    vdd       vdd           sg13_lv_pmos  w=72u     l=0.2u   ng=36

* ----------------------------------------------------------------------------
* Shunt feedback
* ----------------------------------------------------------------------------

* Rf 360 ohm, Cf 0.73 pF
xrfp    outp      feedp     vss       rppd          w=2u      l=2.5u
xrfn    outn      feedn     vss       rppd          w=2u      l=2.5u
xcfp    gatep     feedp     cap_cmim                w=22u     l=22u
xcfn    gaten     feedn     cap_cmim                w=22u     l=22u

* ----------------------------------------------------------------------------
* Low-range load branch
* ----------------------------------------------------------------------------

* RL_lo 145 ohm, 0.29 pF, switch 31 ohm at ss_hot. The branch is kept light
* because its off-state load costs gain and S11 in the high range, and the
* feedback branch below sets most of the step.
xrllp   outp      loadtopp  vss       rsil          w=2u      l=40u
xrlln   outn      loadtopn  vss       rsil          w=2u      l=40u
xclp    loadtopp  loadswp   cap_cmim                w=14u     l=14u
xcln    loadtopn  loadswn   cap_cmim                w=14u     l=14u

xmslp   loadswp   rangeon   vss       vss           sg13_lv_nmos  w=28u     l=0.13u  ng=7
xmsln   loadswn   rangeon   vss       vss           sg13_lv_nmos  w=28u     l=0.13u  ng=7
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
xmsfp   fbswp     rangeon   fbbotp    vss           sg13_lv_nmos  w=60u     l=0.13u  ng=15
xmsfn   fbswn     rangeon   fbbotn    vss           sg13_lv_nmos  w=60u     l=0.13u  ng=15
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
xmbn2   rangeon   rangeb    vss       vss           sg13_lv_nmos  w=4u      l=0.13u  ng=2
xmbp2   rangeon   rangeb    vdd       vdd           sg13_lv_pmos  w=8u      l=0.13u  ng=4

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* cap_cmim bottom plates at 10% of each cap, until the core is extracted
xcp1p   gatep     vss       cparasitic              c=154f
xcp1n   gaten     vss       cparasitic              c=154f
xcpfp   feedp     vss       cparasitic              c=73f
xcpfn   feedn     vss       cparasitic              c=73f
xcplp   loadswp   vss       cparasitic              c=29f
xcpln   loadswn   vss       cparasitic              c=29f
xcpfap  fbswp     vss       cparasitic              c=73f
xcpfan  fbswn     vss       cparasitic              c=73f
xcpfbp  fbbotp    vss       cparasitic              c=73f
xcpfbn  fbbotn    vss       cparasitic              c=73f

.ends lna_core
