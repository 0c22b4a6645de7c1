* model_input.sp  input network block run for the model
* =============================================================================
* model_input.sp  Bias tees, pads, ESD and gate inductors for the model
* =============================================================================
.param trim3=1 trim2=0 trim1=0 trim0=0 range=0
.param ramp=1u powered=0 amp=0

* input port at the source side of the bias tees
iport1   tee_n tee_p dc 0 ac 0
vdrive   tee_p term_a dc 0
rterm    term_a term_b 1e12 noisy=0
cterm    term_b tee_n 1n
xteep    tee_p  rfin_p bias_tee
xteen    tee_n  rfin_n bias_tee

* output port at the gates
iport2   gate_n gate_p dc 0 ac 0
rload    gate_p gate_n 1e12 noisy=0
cload    gate_p gate_n 1e-20

* supply for the ESD diodes
vsupply  supply 0      dc {vdd} pwl(0 {powered*vdd} {ramp} {vdd})
xboard   supply vdd    vss board_supply

* block
xinput   rfin_p rfin_n gate_p gate_n vdd vss lna_input
.end
