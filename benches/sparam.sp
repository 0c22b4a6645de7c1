* sparam.sp  four-port S-parameter testbench
* =============================================================================
* sparam.sp  Four-port S-parameter testbench
* =============================================================================
.param trim3=1 trim2=0 trim1=0 trim0=0 range=0

* ports at the pads
* Outputs are referenced to the die ground through ideal DC blocks, so
* their 100 ohm ports form the mixer's 200 ohm differential load.
vport1   port1  0      dc 0 ac 1 portnum 1 z0 50
vport2   port2  0      dc 0 ac 1 portnum 2 z0 50
xteep    port1  rfin_p bias_tee
xteen    port2  rfin_n bias_tee
vport3   port3  vss    dc 0 ac 1 portnum 3 z0 100
vport4   port4  vss    dc 0 ac 1 portnum 4 z0 100
cblock3  out_p  port3  1u
cblock4  out_n  port4  1u
cmixp    out_p  vss    150f
cmixn    out_n  vss    150f

* supply
vsupply  supply 0      dc {vdd}
xboard   supply vdd    vss board_supply

* control pins through 1 kohm
vrange   range_drive 0 dc {range*vdd}
rrange   range_drive range_lo 1k
vtrim3   trim3_drive 0 dc {trim3*vdd}
rtrim3   trim3_drive trim3 1k
vtrim2   trim2_drive 0 dc {trim2*vdd}
rtrim2   trim2_drive trim2 1k
vtrim1   trim1_drive 0 dc {trim1*vdd}
rtrim1   trim1_drive trim1 1k
vtrim0   trim0_drive 0 dc {trim0*vdd}
rtrim0   trim0_drive trim0 1k

* LNA
xlna     rfin_p rfin_n out_p out_n range_lo trim3 trim2 trim1 trim0 vdd vss lna_top
.end
