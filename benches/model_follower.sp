* model_follower.sp  follower block run for the model
* =============================================================================
* model_follower.sp  Follower block run for the model
* =============================================================================
.param trim3=1 trim2=0 trim1=0 trim0=0 range=0
.param ramp=1u powered=0 amp=0

* input port
* The core sets the coupling caps' outer plates, so 1 Gohm to vss stands in
* for that DC path alone.
iport1   core_n core_p dc 0 ac 0
bdrive   core_p term_a v = v(envelope)*sin(2.5132741229e10*time)
rterm    term_a term_b 1e12 noisy=0
cterm    term_b core_n 1n
rdcp     core_p 0      1g noisy=0
rdcn     core_n 0      1g noisy=0

* 4 GHz drive, its level steps written for each run
.include drive_envelope.spice

* output port and the mixer port when driven
iport2   out_n out_p dc 0 ac 0
rload    out_p out_n 1e12 noisy=0
cload    out_p out_n 1e-20

* supply, ramped for the settled-state transient, or on from the start
vsupply  supply 0      dc {vdd} pwl(0 {powered*vdd} {ramp} {vdd})
xboard   supply vdd    vss board_supply

* control pins through 1 kohm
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

* block
xfollow  core_p core_n out_p out_n vsfn vdd vss lna_follower
xoutput  out_p out_n vss lna_output
xbias    trim3 trim2 trim1 trim0 vbias vcas vsfn vdd vss lna_bias
xsupply  vbias vcas vsfn range_lo vdd vss lna_supply
.end
