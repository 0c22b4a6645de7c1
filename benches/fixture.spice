* =============================================================================
* fixture.spice  Bench parts around the LNA
* =============================================================================

* -----------------------------------------------------------------------------
* Bias tee
* -----------------------------------------------------------------------------
* DC block with ESL and ESR in series, choke to ground with its resistance
* and winding capacitance.
.subckt bias_tee rf dut
cblock rf    blk1  10n
lblock blk1  blk2  40p
rblock blk2  dut   0.1
lchoke dut   chk1  1u
rchoke chk1  0     2
cchoke dut   0     40f
.ends bias_tee

* -----------------------------------------------------------------------------
* Bond wire
* -----------------------------------------------------------------------------
.subckt bond_wire board die
lwire  board wire1 1n
rwire  wire1 die   0.1
.ends bond_wire

* -----------------------------------------------------------------------------
* Board supply
* -----------------------------------------------------------------------------
* Board decoupling at the source, then bond wires on vdd and vss.
.subckt board_supply source vdd vss
cboard source brd1  100n
lboard brd1   brd2  0.3n
rboard brd2   0     0.05
xwdd   source vdd   bond_wire
xwss   0      vss   bond_wire
.ends board_supply

* -----------------------------------------------------------------------------
* Mixer RF port
* -----------------------------------------------------------------------------
* The port resistance is noiseless because its noise belongs to the mixer's
* own noise figure, not the LNA's.
.subckt mixer_port outp outn vss
rmixer outp  outn  200 noisy=0
cmixp  outp  vss   150f
cmixn  outn  vss   150f
.ends mixer_port
