* ============================================================================
* lna_core.spice  Shunt-feedback cascode LNA core with gain range
* ============================================================================

.subckt lna_core inp inn outp outn ldp ldn vbias vcas vbleed range_lo vdd vss

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------

* C1 1.35 pF, tuned with Lg for the match, bottom plate on the pad side
xc1p    gatep     inp       cap_cmim                w=30u     l=30u
xc1n    gaten     inn       cap_cmim                w=30u     l=30u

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

* M1 8 mA at 42 uA/um, gm/ID 7.8 from the gm/ID table, 16x the replica width
xm1p    drainp    gatep     vss       vss           sg13_lv_nmos  w=192u  l=0.13u  ng=48
xm1n    drainn    gaten     vss       vss           sg13_lv_nmos  w=192u  l=0.13u  ng=48

* M2 is 1.5 times as wide as M1 and sits in an isolated p-well with its bulk
* on the source. Both lower its VGS and keep M1 out of triode at 1.08 V, where
* M1 VDS was 0.19 V at ss_hot with a 144 um M2 bulked on vss.
xm2p    outp      vcas      drainp    drainp        sg13_lv_nmos  w=288u  l=0.13u  ng=64
xm2n    outn      vcas      drainn    drainn        sg13_lv_nmos  w=288u  l=0.13u  ng=64

* isolation wells of M2, estimated at 20 x 16 um
xiso2p  drainp    vdd       vss                     isolbox       w=20u     l=16u
xiso2n  drainn    vdd       vss                     isolbox       w=20u     l=16u

* vcas decoupling, bottom plate on vss
xccas   vcas      vss       cap_cmim                w=52u     l=52u

* ----------------------------------------------------------------------------
* Load and bleed
* ----------------------------------------------------------------------------

* RL 103 ohm, 4 um wide for 1 mA/um
xrlp    outp      ldp       vss       rsil          w=4u      l=58u
xrln    outn      ldn       vss       rsil          w=4u      l=58u

* Bleed of 72 replica units (k x I_rep/8) carries about half of the M1
* current, so out_core stays above 0.45 V at ss_hot with the wider M2.
xmblp   outp      vbleed    vdd       vdd           sg13_lv_pmos  w=144u  l=0.26u  ng=72
xmbln   outn      vbleed    vdd       vdd           sg13_lv_pmos  w=144u  l=0.26u  ng=72

* ----------------------------------------------------------------------------
* Shunt feedback
* ----------------------------------------------------------------------------

* Rf 461 ohm, Cf 0.61 pF, both tuned for flatness and S11
xrfp    outp      feedp     vss       rppd          w=2u      l=3.3u
xrfn    outn      feedn     vss       rppd          w=2u      l=3.3u
xcfp    gatep     feedp     cap_cmim                w=20.2u   l=20.2u
xcfn    gaten     feedn     cap_cmim                w=20.2u   l=20.2u

* ----------------------------------------------------------------------------
* Low-range load branch
* ----------------------------------------------------------------------------

* RL_lo 13.4 ohm plus a 4.9 ohm switch, AC-coupled by 1 pF
xrllp   outp      loadtopp  vss       rsil          w=4u      l=6.4u
xrlln   outn      loadtopn  vss       rsil          w=4u      l=6.4u
xclp    loadtopp  loadswp   cap_cmim                w=26u     l=26u
xcln    loadtopn  loadswn   cap_cmim                w=26u     l=26u

* Switch 128 um for Ron near a third of the branch at ss_hot (6.8 ohm)
xmslp   loadswp   rangeon   vss       vss           sg13_lv_nmos  w=128u  l=0.13u  ng=32
xmsln   loadswn   rangeon   vss       vss           sg13_lv_nmos  w=128u  l=0.13u  ng=32
xrhlp   loadswp   vss       vss       rhigh         w=0.5u    l=20u
xrhln   loadswn   vss       vss       rhigh         w=0.5u    l=20u

* ----------------------------------------------------------------------------
* Low-range feedback branch
* ----------------------------------------------------------------------------

* Rf_lo 177 ohm plus a 39 ohm switch, across Rf
xrflp   outp      fbtopp    vss       rppd          w=2u      l=1.1u
xrfln   outn      fbtopn    vss       rppd          w=2u      l=1.1u
xcfap   fbtopp    fbswp     cap_cmim                w=18u     l=18u
xcfan   fbtopn    fbswn     cap_cmim                w=18u     l=18u
xmsfp   fbswp     rangeon   fbbotp    vss           sg13_lv_nmos  w=16u   l=0.13u  ng=4
xmsfn   fbswn     rangeon   fbbotn    vss           sg13_lv_nmos  w=16u   l=0.13u  ng=4
xcfbp   feedp     fbbotp    cap_cmim                w=18u     l=18u
xcfbn   feedn     fbbotn    cap_cmim                w=18u     l=18u

* Both channel ends sit at vss, so the switch gets the full supply as drive
xrhfap  fbswp     vss       vss       rhigh         w=0.5u    l=20u
xrhfan  fbswn     vss       vss       rhigh         w=0.5u    l=20u
xrhfbp  fbbotp    vss       vss       rhigh         w=0.5u    l=20u
xrhfbn  fbbotn    vss       vss       rhigh         w=0.5u    l=20u

* ----------------------------------------------------------------------------
* Range buffer
* ----------------------------------------------------------------------------

* Second stage drives about 0.4 pF of switch gates
xmbn1   rangeb    range_lo  vss       vss           sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmbp1   rangeb    range_lo  vdd       vdd           sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmbn2   rangeon   rangeb    vss       vss           sg13_lv_nmos  w=4u    l=0.13u  ng=2
xmbp2   rangeon   rangeb    vdd       vdd           sg13_lv_pmos  w=8u    l=0.13u  ng=4

.ends lna_core
