* core_tilt.sp  gain tilt of the core alone across the band
* =============================================================================
* core_tilt.sp  Core gain tilt testbench
* =============================================================================
* Differential out_core over the differential gate, with the bias on
* transistors at code 8, the high range, and the follower with the mixer port
* as the core's load.
.include benches/fixture.spice
.include cells/lna_top.spice

* The drawn core comes from the configuration. The bias and follower stay
* schematics, so the deck brings them itself.
.include cells/lna_bias.spice
.include cells/lna_follower.spice

* source, 100 ohm differential, through bias tees and the gate inductors of
* lna_top (Lg and Lload here must follow that file)
vacp     src_p  0      dc 0 ac 0.5
vacn     src_n  0      dc 0 ac 0.5 180
rsrcp    src_p  tee_p  50
rsrcn    src_n  tee_n  50
xteep    tee_p  rfin_p bias_tee
xteen    tee_n  rfin_n bias_tee
xlgp     rfin_p in_p   vss lna_inductor l=2.2n fsrf=25g csub=40f
xlgn     rfin_n in_n   vss lna_inductor l=2.2n fsrf=25g csub=40f

* supply
vsupply  supply 0      dc {vdd}
xboard   supply vdd    vss board_supply

* range and trim pins through 1 kohm, code 8
vrange   range_drive 0 dc 0
rrange   range_drive range_lo 1k
vtrim3   trim3_drive 0 dc {vdd}
rtrim3   trim3_drive trim3 1k
vtrim2   trim2_drive 0 dc 0
rtrim2   trim2_drive trim2 1k
vtrim1   trim1_drive 0 dc 0
rtrim1   trim1_drive trim1 1k
vtrim0   trim0_drive 0 dc 0
rtrim0   trim0_drive trim0 1k

* core with its load inductors, bias and follower
xcore    in_p in_n core_p core_n load_p load_n vbias vcas range_lo vdd vss lna_core
xllp     load_p vdd vss lna_inductor l=2.5n fsrf=25g csub=40f
xlln     load_n vdd vss lna_inductor l=2.5n fsrf=25g csub=40f
xbias    trim3 trim2 trim1 trim0 vbias vcas vsfn vdd vss lna_bias
xfollow  core_p core_n out_p out_n vsfn vdd vss lna_follower
xmixer   out_p  out_n  vss mixer_port

.control
set num_threads=1
op
ac lin 19 3.1g 4.9g
let gain = db((v(core_p) - v(core_n)) / (v(xcore.gatep) - v(xcore.gaten)))
meas ac gain_low_db find gain at=3.1e9
meas ac gain_high_db find gain at=4.9e9
let tilt = gain_high_db - gain_low_db
echo "gain_low_db = $&gain_low_db"
echo "gain_high_db = $&gain_high_db"
echo "tilt_db = $&tilt"
.endc
.end
