* =============================================================================
* lna_top.spice  Whole LNA with off-core parts and wire loads
* =============================================================================

* -----------------------------------------------------------------------------
* Lumped inductor
* -----------------------------------------------------------------------------
* Series loss for Q = 10 at 4 GHz, a shunt capacitance for the self-resonance
* and substrate capacitance split over both ends. The kit has no inductor model.
.subckt lna_inductor a b vss l=1n fsrf=16g csub=40f
lmain  a     mid   {l}
rloss  mid   b     {2*3.14159265*4e9*l/10}
cshunt a     b     {1/((2*3.14159265*fsrf)^2*l)}
csuba  a     vss   {csub/2}
csubb  b     vss   {csub/2}
.ends lna_inductor

* -----------------------------------------------------------------------------
* Input network
* -----------------------------------------------------------------------------
.subckt lna_input rfin_p rfin_n gate_p gate_n vdd vss

* pads and ESD
xpadp    rfin_p vss cparasitic c=80f                  $ RF pad, estimated
xpadn    rfin_n vss cparasitic c=80f
xesdup   vdd rfin_p vss diodevdd_2kv
xesddp   vdd rfin_p vss diodevss_2kv
xesdun   vdd rfin_n vss diodevdd_2kv
xesddn   vdd rfin_n vss diodevss_2kv

* gate inductors
xlgp     rfin_p gate_p vss lna_inductor l=2.2n fsrf=25g csub=40f
xlgn     rfin_n gate_n vss lna_inductor l=2.2n fsrf=25g csub=40f

* wire loads at the core inputs, estimated
xwgp     gate_p vss cparasitic c=30f
xwgn     gate_n vss cparasitic c=30f
.ends lna_input

* -----------------------------------------------------------------------------
* Load inductors
* -----------------------------------------------------------------------------
.subckt lna_load core_p core_n load_p load_n vdd vss

* Lload 2.4 nH. At 3.5 nH the load rang with out_core near 3.4 GHz, the gain
* at 4 GHz followed 1/R^2 of rsil and the ripple reached 1.36 dB at ss_hot_rc.
* Between 2.4 and 2.6 nH the top of the band droops at ss_hot_rc as it rises
* at ff_cold, and 2.4 nH holds both under 1 dB.
xllp     load_p vdd vss lna_inductor l=2.4n fsrf=25g csub=40f
xlln     load_n vdd vss lna_inductor l=2.4n fsrf=25g csub=40f

* wire loads at the core outputs, estimated
xwcp     core_p vss cparasitic c=30f
xwcn     core_n vss cparasitic c=30f
xwldp    load_p vss cparasitic c=20f
xwldn    load_n vss cparasitic c=20f
.ends lna_load

* -----------------------------------------------------------------------------
* Output wires
* -----------------------------------------------------------------------------
.subckt lna_output out_p out_n vss
xwop     out_p vss cparasitic c=30f                   $ estimated
xwon     out_n vss cparasitic c=30f
.ends lna_output

* -----------------------------------------------------------------------------
* Supply decoupling and bias wires
* -----------------------------------------------------------------------------
* The two 1 nH bond wires and the decoupling resonate near 0.7 GHz, and with
* no tail source the core's common-mode loop runs through that resonance. The
* damped branch is twice the undamped cap and its rsil is near sqrt(L/C), so
* the supply impedance stays flat (2 ohm left Rollett K at 0.51 at ff_cold).
.subckt lna_supply vbias vcas vsfn range_lo vdd vss
xdecap   vdd decap_mid cap_cmim w=80u l=80u           $ 9.6 pF
xdecapb  decap_mid vss cparasitic c=0.96p             $ bottom plate, estimated
xdecap3  vdd decap_mid cap_cmim w=80u l=80u           $ 9.6 pF
xdecap3b decap_mid vss cparasitic c=0.96p             $ bottom plate, estimated
xdamp    decap_mid vss vss rsil w=10u l=15u           $ about 11 ohm
xdecap2  vdd vss cap_cmim w=80u l=80u                 $ 9.6 pF undamped

* bias net wire loads, estimated
xwrange  range_lo vss cparasitic c=10f
xwbias   vbias vss cparasitic c=20f
xwcas    vcas vss cparasitic c=20f
xwsfn    vsfn vss cparasitic c=20f
.ends lna_supply

* -----------------------------------------------------------------------------
* Top
* -----------------------------------------------------------------------------
* The model bench runs the input network, the core with its load and the
* follower apart, so every part of the top belongs to exactly one of them.
.subckt lna_top rfin_p rfin_n out_p out_n range_lo trim3 trim2 trim1 trim0 vdd vss
xinput   rfin_p rfin_n gate_p gate_n vdd vss lna_input
xcore    gate_p gate_n core_p core_n load_p load_n vbias vcas range_lo vdd vss lna_core
xload    core_p core_n load_p load_n vdd vss lna_load
xbias    trim3 trim2 trim1 trim0 vbias vcas vsfn vdd vss lna_bias
xfollow  core_p core_n out_p out_n vsfn vdd vss lna_follower
xoutput  out_p out_n vss lna_output
xsupply  vbias vcas vsfn range_lo vdd vss lna_supply
.ends lna_top
