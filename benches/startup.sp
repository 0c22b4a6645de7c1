* startup.sp  bias start-up from a supply ramp
* =============================================================================
* startup.sp  Bias start-up testbench
* =============================================================================
* The bias drives what the core and follower present at its outputs: rhigh
* with the M1 gate capacitance on vbias, the cascode gates and decoupling on
* vcas, the sink gates on vsfn.
.include benches/fixture.spice
.param ramp_us=1
.param ramp={ramp_us*1u} stop={ramp_us*1u+4u}

vsupply  supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xboard   supply vdd vss board_supply
vtrim3   trim3_drive 0 dc 0 pwl(0 0 {ramp} {vdd})
rtrim3   trim3_drive trim3 1k
vtrim2   trim2 0 dc 0
vtrim1   trim1 0 dc 0
vtrim0   trim0 0 dc 0

xbias    trim3 trim2 trim1 trim0 vbias vcas vsfn vdd vss lna_bias

* loads
xrbp     vbias gate_p vss rhigh w=0.5u l=10u
xrbn     vbias gate_n vss rhigh w=0.5u l=10u
cgp      gate_p vss 5p
cgn      gate_n vss 5p
ccas     vcas vss 5p
csfn     vsfn vss 1p

.tran 2n {stop}

.control
set num_threads=1
run
let idd = -i(vsupply)
wrdata startup_record.txt idd v(vbias) v(vcas) v(vsfn) v(gate_p)
.endc
.end
