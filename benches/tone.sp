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

* Newton start for op, 1 Tohm node shunts and nodesets
.include benches/op_start.spice
.end
