* ============================================================================
* lna_core.spice  Shunt-feedback cascode LNA core with gain range
* ============================================================================

.subckt lna_core inp inn outp outn ldp ldn vbias vcas vbleed range_lo vdd vss

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------

* C1 1.5 pF, tuned with Lg for the match, bottom plate on the pad side
xc1p    gatep     inp       cap_cmim                w=32u     l=32u
xc1n    gaten     inn       cap_cmim                w=32u     l=32u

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

* M1 8.2 mA at code 8 (tt), 18 uA/um and gm/ID 10.7, 16x the replica
xm1p    drainp    gatep     vss       vss           sg13_lv_nmos  w=448u    l=0.13u  ng=112
xm1n    drainn    gaten     vss       vss           sg13_lv_nmos  w=448u    l=0.13u  ng=112

* M2 in an isolated p-well with its bulk on the source. The even finger count
* shares every drain. It is wider than the out_core budget alone would allow
* because its VGS sets vcas, which must stay 0.15 V below vdd at ss_hot and
* code 15 while M1 keeps 50 mV above VDS,sat.
xm2p    outp      vcas      drainp    drainp        sg13_lv_nmos  w=416u    l=0.13u  ng=104
xm2n    outn      vcas      drainn    drainn        sg13_lv_nmos  w=416u    l=0.13u  ng=104

* isolation wells of M2, estimated at 26 x 18 um
xiso2p  drainp    vdd       vss                     isolbox       w=26u     l=18u
xiso2n  drainn    vdd       vss                     isolbox       w=26u     l=18u

* vcas decoupling, bottom plate on vss
xccas   vcas      vss       cap_cmim                w=52u     l=52u

* ----------------------------------------------------------------------------
* Load and bleed
* ----------------------------------------------------------------------------

* RL 86 ohm
xrlp    outp      ldp       vss       rsil          w=4u      l=48u
xrln    outn      ldn       vss       rsil          w=4u      l=48u

* The bleed is 18 units of the bias diode and carries 53% of the M1 current
* at tt, 47% at ss_hot and code 15. At 0.13 um its output conductance took
* 0.15 dB of core gain over 0.2 um, and a longer bleed adds out_core C.
xmblp   outp      vbleed    vdd       vdd           sg13_lv_pmos  w=144u    l=0.2u   ng=72
xmbln   outn      vbleed    vdd       vdd           sg13_lv_pmos  w=144u    l=0.2u   ng=72

* ----------------------------------------------------------------------------
* Shunt feedback
* ----------------------------------------------------------------------------

* Rf 320 ohm, Cf 0.73 pF
xrfp    outp      feedp     vss       rppd          w=2u      l=2.2u
xrfn    outn      feedn     vss       rppd          w=2u      l=2.2u
xcfp    gatep     feedp     cap_cmim                w=22u     l=22u
xcfn    gaten     feedn     cap_cmim                w=22u     l=22u

* ----------------------------------------------------------------------------
* Low-range load branch
* ----------------------------------------------------------------------------

* RL_lo 41 ohm, switch 10 ohm at ss_hot, AC-coupled by 0.6 pF
xrllp   outp      loadtopp  vss       rsil          w=4u      l=22u
xrlln   outn      loadtopn  vss       rsil          w=4u      l=22u
xclp    loadtopp  loadswp   cap_cmim                w=20u     l=20u
xcln    loadtopn  loadswn   cap_cmim                w=20u     l=20u

xmslp   loadswp   rangeon   vss       vss           sg13_lv_nmos  w=88u     l=0.13u  ng=22
xmsln   loadswn   rangeon   vss       vss           sg13_lv_nmos  w=88u     l=0.13u  ng=22
xrhlp   loadswp   vss       vss       rhigh         w=0.5u    l=20u
xrhln   loadswn   vss       vss       rhigh         w=0.5u    l=20u

* ----------------------------------------------------------------------------
* Low-range feedback branch
* ----------------------------------------------------------------------------

* Rf_lo 92 ohm across Rf, switch 20 ohm at ss_hot
xrflp   outp      fbtopp    vss       rppd          w=3u      l=0.8u
xrfln   outn      fbtopn    vss       rppd          w=3u      l=0.8u
xcfap   fbtopp    fbswp     cap_cmim                w=22u     l=22u
xcfan   fbtopn    fbswn     cap_cmim                w=22u     l=22u
xmsfp   fbswp     rangeon   fbbotp    vss           sg13_lv_nmos  w=44u     l=0.13u  ng=11
xmsfn   fbswn     rangeon   fbbotn    vss           sg13_lv_nmos  w=44u     l=0.13u  ng=11
xcfbp   feedp     fbbotp    cap_cmim                w=22u     l=22u
xcfbn   feedn     fbbotn    cap_cmim                w=22u     l=22u

* Both channel ends sit at vss, so the switch gets the full supply as drive
xrhfap  fbswp     vss       vss       rhigh         w=0.5u    l=20u
xrhfan  fbswn     vss       vss       rhigh         w=0.5u    l=20u
xrhfbp  fbbotp    vss       vss       rhigh         w=0.5u    l=20u
xrhfbn  fbbotn    vss       vss       rhigh         w=0.5u    l=20u

* ----------------------------------------------------------------------------
* Range buffer
* ----------------------------------------------------------------------------

* second stage drives about 0.3 pF of switch gates
xmbn1   rangeb    range_lo  vss       vss           sg13_lv_nmos  w=1u      l=0.13u  ng=1
xmbp1   rangeb    range_lo  vdd       vdd           sg13_lv_pmos  w=2u      l=0.13u  ng=1
xmbn2   rangeon   rangeb    vss       vss           sg13_lv_nmos  w=4u      l=0.13u  ng=2
xmbp2   rangeon   rangeb    vdd       vdd           sg13_lv_pmos  w=8u      l=0.13u  ng=4

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* cap_cmim bottom plates at 10% of each cap, until the core is extracted
xcp1p   inp       vss       cparasitic              c=154f
xcp1n   inn       vss       cparasitic              c=154f
xcpfp   feedp     vss       cparasitic              c=73f
xcpfn   feedn     vss       cparasitic              c=73f
xcplp   loadswp   vss       cparasitic              c=60f
xcpln   loadswn   vss       cparasitic              c=60f
xcpfap  fbswp     vss       cparasitic              c=73f
xcpfan  fbswn     vss       cparasitic              c=73f
xcpfbp  fbbotp    vss       cparasitic              c=73f
xcpfbn  fbbotn    vss       cparasitic              c=73f

.ends lna_core
