* tone.sp  input power sweep testbench
* =============================================================================
* tone.sp  Whole LNA driven by a 4 GHz tone
* =============================================================================
.param trim3=1 trim2=0 trim1=0 trim0=0 range=0
.param ramp=1u powered=0 amp=0

* source, 100 ohm differential
* The tone's amp is the differential open-circuit peak.
vacp     src_p  0      dc 0 ac 0.5     sin(0 {amp/2} 4e9)
vacn     src_n  0      dc 0 ac 0.5 180 sin(0 {amp/2} 4e9 0 0 180)
rsrcp    src_p  tee_p  50
rsrcn    src_n  tee_n  50
xteep    tee_p  rfin_p bias_tee
xteen    tee_n  rfin_n bias_tee

* supply, ramped for the settled-state transient, or on from the start
vsupply  supply 0      dc {vdd} pwl(0 {powered*vdd} {ramp} {vdd})
xboard   supply vdd    vss board_supply

* control pins through 1 kohm
* The pins follow the supply, as from a register bank on the same rail.
vrange   range_drive 0 dc {range*vdd} pwl(0 {powered*range*vdd} {ramp} {range*vdd})
rrange   range_drive range_lo 1k
vtrim3   trim3_drive 0 dc {trim3*vdd} pwl(0 {powered*trim3*vdd} {ramp} {trim3*vdd})
rtrim3   trim3_drive trim3 1k
vtrim2   trim2_drive 0 dc {trim2*vdd} pwl(0 {powered*trim2*vdd} {ramp} {trim2*vdd})
rtrim2   trim2_drive trim2 1k
vtrim1   trim1_drive 0 dc {trim1*vdd} pwl(0 {powered*trim1*vdd} {ramp} {trim1*vdd})
rtrim1   trim1_drive trim1 1k
vtrim0   trim0_drive 0 dc {trim0*vdd} pwl(0 {powered*trim0*vdd} {ramp} {trim0*vdd})
rtrim0   trim0_drive trim0 1k

* LNA and mixer load
xlna     rfin_p rfin_n out_p out_n range_lo trim3 trim2 trim1 trim0 vdd vss lna_top
xmixer   out_p  out_n  vss mixer_port

* Every node has 1 Tohm to ground (rshunt), a conductance on the matrix
* diagonal that carries no noise and 1 pA at 1 V. Without it the gain
* bench's op failed at every gmin at one code of one mismatch sample at
* tt, on the netlist probed for the admittance tables.
.options rshunt=1e12

* Newton start for op
* From zero, op stopped on the dead bias state or failed at some codes once
* any DC path was added to the bias, so each op starts near the running
* state (typical levels). The nodesets are released after the first
* iterations, and every op is still compared with the ramped state.
* The follower gates start at the supply, where their re-bias resistors
* hold them; without them op failed at 85 C and 1.08 V with the slow process
* and the 415 ohm Rf.
.nodeset v(xlna.vbias)=0.64 v(xlna.vcas)=0.83 v(xlna.vsfn)=0.65
+ v(xlna.xbias.pgate)=0.65 v(xlna.xbias.ngate)=0.69
+ v(xlna.core_p)=0.8 v(xlna.core_n)=0.8 v(xlna.xcore.drainp)=0.23 v(xlna.xcore.drainn)=0.23
+ v(xlna.xcore.gatep)=0.64 v(xlna.xcore.gaten)=0.64 v(out_p)=0.5 v(out_n)=0.5
+ v(rfin_p)=0 v(rfin_n)=0 v(xlna.xfollow.gate_p)=1.1 v(xlna.xfollow.gate_n)=1.1
.end
