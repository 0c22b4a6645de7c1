* sparam.sp  four-port S-parameter testbench
* =============================================================================
* sparam.sp  Four-port S-parameter testbench
* =============================================================================
.param trim3=1 trim2=0 trim1=0 trim0=0 range=0
.param ramp=1u

* ports at the pads
* Outputs are referenced to the die ground through DC blocks, so their
* 100 ohm ports form the mixer's 200 ohm differential load. The blocks are
* 2 nF, not larger, so that they charge within the settled-state transient
* (200 ns with the port); at 0.1 GHz they add 0.8 ohm of reactance.
vport1   port1  0      dc 0 ac 1 portnum 1 z0 50
vport2   port2  0      dc 0 ac 1 portnum 2 z0 50
xteep    port1  rfin_p bias_tee
xteen    port2  rfin_n bias_tee
vport3   port3  vss    dc 0 ac 1 portnum 3 z0 100
vport4   port4  vss    dc 0 ac 1 portnum 4 z0 100
cblock3  out_p  port3  2n
cblock4  out_n  port4  2n
cmixp    out_p  vss    150f
cmixn    out_n  vss    150f

* supply, ramped for the settled-state transient
vsupply  supply 0      dc {vdd} pwl(0 0 {ramp} {vdd})
xboard   supply vdd    vss board_supply

* control pins through 1 kohm
* The pins follow the supply, as from a register bank on the same rail.
vrange   range_drive 0 dc {range*vdd} pwl(0 0 {ramp} {range*vdd})
rrange   range_drive range_lo 1k
vtrim3   trim3_drive 0 dc {trim3*vdd} pwl(0 0 {ramp} {trim3*vdd})
rtrim3   trim3_drive trim3 1k
vtrim2   trim2_drive 0 dc {trim2*vdd} pwl(0 0 {ramp} {trim2*vdd})
rtrim2   trim2_drive trim2 1k
vtrim1   trim1_drive 0 dc {trim1*vdd} pwl(0 0 {ramp} {trim1*vdd})
rtrim1   trim1_drive trim1 1k
vtrim0   trim0_drive 0 dc {trim0*vdd} pwl(0 0 {ramp} {trim0*vdd})
rtrim0   trim0_drive trim0 1k

* LNA
xlna     rfin_p rfin_n out_p out_n range_lo trim3 trim2 trim1 trim0 vdd vss lna_top

* Newton start for op, 1 Tohm node shunts and nodesets
.include benches/op_start.spice
.end
