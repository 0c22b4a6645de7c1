* tran.sp  whole-circuit transient from a ramped supply
* =============================================================================
* tran.sp  Whole-circuit transient testbench
* =============================================================================
.param trim3=1 trim2=0 trim1=0 trim0=0 range=0
.param ramp=1u range_low_at=1 range_high_at=2 train_at=1.9u

* source, 100 ohm differential
* The pulse train comes from pulse_source.spice, written for each run. The
* ac sources in series serve the trim search only.
.include pulse_source.spice
vacp     pulse_p src_p  dc 0 ac 0.5
vacn     pulse_n src_n  dc 0 ac 0.5 180
rsrcp    src_p  tee_p  50
rsrcn    src_n  tee_n  50
xteep    tee_p  rfin_p bias_tee
xteen    tee_n  rfin_n bias_tee

* supply ramp
* A flat segment ends at train_at, so the step is short when the pulses
* start and the carrier is never stepped over.
vsupply  supply 0      dc {vdd} pwl(0 0 {ramp} {vdd} {train_at} {vdd})
xboard   supply vdd    vss board_supply

* control pins through 1 kohm, 100 ps edges
* The trim pins follow the supply, as from a register bank on the same rail.
vrange   range_drive 0 dc {range*vdd} pwl(0 0 {range_low_at} 0 {range_low_at+100p} {vdd}
+                                     {range_high_at} {vdd} {range_high_at+100p} 0)
rrange   range_drive range_lo 1k
vtrim3   trim3_drive 0 dc {trim3*vdd} pwl(0 0 {ramp} {trim3*vdd})
rtrim3   trim3_drive trim3 1k
vtrim2   trim2_drive 0 dc {trim2*vdd} pwl(0 0 {ramp} {trim2*vdd})
rtrim2   trim2_drive trim2 1k
vtrim1   trim1_drive 0 dc {trim1*vdd} pwl(0 0 {ramp} {trim1*vdd})
rtrim1   trim1_drive trim1 1k
vtrim0   trim0_drive 0 dc {trim0*vdd} pwl(0 0 {ramp} {trim0*vdd})
rtrim0   trim0_drive trim0 1k

* LNA and mixer load
xlna     rfin_p rfin_n out_p out_n range_lo trim3 trim2 trim1 trim0 vdd vss lna_top
xmixer   out_p  out_n  vss mixer_port

* Newton start for op, 1 Tohm node shunts and nodesets
.include benches/op_start.spice
.end
