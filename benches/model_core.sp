* model_core.sp  core block run for the model
* =============================================================================
* model_core.sp  Core and load block run for the model
* =============================================================================
.param trim3=1 trim2=0 trim1=0 trim0=0 range=0
.param ramp=1u powered=0 amp=0

* input port
* A floating current source across each port measures Z with the other port
* open, and the termination in series with the drive is noiseless, so the
* noise runs see only the block's own devices. Nothing here carries DC,
* because both sides of each port sit at the same level.
iport1   gate_n gate_p dc 0 ac 0
bdrive   gate_p term_a v = v(envelope)*sin(2.5132741229e10*time)
rterm    term_a term_b 1e12 noisy=0
cterm    term_b gate_n 1n

* 4 GHz drive, its level steps written for each run
.include drive_envelope.spice

* output port and the next stage's input, as an RC when driven
iport2   core_n core_p dc 0 ac 0
rload    core_p core_n 1e12 noisy=0
cload    core_p core_n 1e-20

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
xcore    gate_p gate_n core_p core_n load_p load_n vbias vcas range_lo vdd vss lna_core
xload    core_p core_n load_p load_n vdd vss lna_load
xbias    trim3 trim2 trim1 trim0 vbias vcas vsfn vdd vss lna_bias
xsupply  vbias vcas vsfn range_lo vdd vss lna_supply
.end
