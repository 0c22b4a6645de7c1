=============================
tickpulse-lna design failures
=============================

Each failure met while the first cut was built is listed with its cause and
its fix. Figures come from the block benches and sign-off runs named in each
entry, on the schematic.

1 Blocks
========

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Failure
     - Cause
     - Fix
   * - Follower loss of 5.1 dB at 4 GHz against a 2.7 dB budget
     - At 5 mA the follower's gm (about 42 mS) works against 10 mS of load,
       5 mS of sink output conductance, body effect and about 180 fF of sink
       drain junction. A wider follower reached no better than 2.85 dB.
     - The core gain and the follower were retuned together in the
       integrated bench (section 3).
   * - Follower input resistance negative near 2.5 GHz
     - A 24 ohm gate stopper left the follower's input resistance at -6 ohm
       into 150 fF.
     - The stopper is 100 ohm rppd, which costs 0.04 dB.
   * - Sink Vdsat of 0.1 V not reachable
     - The model's vdss stays at 0.12 to 0.15 V at any usable density.
     - The sink is judged by its knee instead: at ss_cold its current at
       Vds = 0.1 V is 2.6% below its saturation line.
   * - PMOS mirror ratios broken in the bias
     - PMOS fingers wider than about 16 um take a different threshold in the
       kit's model (0.43 V at 27 um against 0.355 V at 3 to 16 um).
     - Every PMOS finger in the bias is 3 um.
   * - gm x R of the beta multiplier spread -2.3 to +1.1 dB over corners
     - The drain-voltage mismatch of the multiplier pair follows the supply,
       and the short PMOS mirror added its own error.
     - Both multiplier devices sit under cascodes on vcas, and the mirror
       has L = 1 um.
   * - Bleed reference carried 0.82 of I_rep/8
     - The geometric 1/8 width gives a narrower finger with a higher
       threshold.
     - The copy was widened by hand against the replica.
   * - Bleed current 28% high once the core moved to a 12 um replica
     - The bleed copy was sized against the 18 um replica, so the higher
       vbias of the smaller replica drove it harder (vbleed 0.24 V against
       0.36 V, 4.96 mA of bleed against 3.9 mA).
     - The copy scales with the replica (1.8 um).
   * - Rollett K of 0.33 at 0.1 GHz
     - C1 and Cf leave the input nearly lossless below 0.5 GHz.
     - About 3.6 kohm of rhigh from each input to vss, which costs 0.2 dB of
       gain and 0.17 dB of NF.
   * - Off-state range branch put 0.3 pF on the core output
     - The branch had its 3 pF cap first, at the output.
     - The resistor comes first, with a 1 pF cap and the bottom plates on
       the switch side.
   * - Core output capacitance from a 288 um cascode
     - M2 at the width of M1 added about 0.2 pF at the output.
     - M2 is 144 um.

2 Benches
=========

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Failure
     - Cause
     - Fix
   * - Pulses stepped over in the tran bench (gain -34 dB against -0.8 dB
       from AC on a trial circuit)
     - With pulses 20 ns apart the step grew to 0.5 ns between them, twice
       the carrier period, so the carrier was sampled at one phase.
     - The train is continuous at the 499.2 MHz chip rate, one flat PWL
       segment of the supply ends just before it, and truncation error
       sets the step.
   * - Pulse gain 0.65 dB low at the default trtol of 7
     - The truncation-error estimate let the step grow too far on the
       carrier.
     - trtol = 1, which lies within 0.02 dB of a 10 ps step for 4% of its
       points.
   * - Bias read as dead in every run
     - The bias check read vbias from an AC vector, which holds the
       small-signal value.
     - An op runs before each small-signal analysis, and the check reads it.
   * - Runs voided by a singular-matrix warning
     - ngspice warns of a singular matrix in its first op iterations and
       then recovers by gmin stepping, and the session took the warning as
       an error.
     - Warnings no longer void a run, and a dead bias is caught by the
       benches' own check.
   * - NF of a matched 50 ohm resistive pair read 3.28 dB against 3.09 dB
     - An instance temp on a resistor is added to the circuit temperature
       in this ngspice, so the source did not sit at 290 K.
     - The source resistors stay at the corner temperature, and the bench
       swaps their share of the output noise for its value at 290 K. The
       same check then gave 3.0856 dB against 3.0856 dB.
   * - Gain table column cgg read as 0.33 fF/um in a block bench
     - The model's cgg leaves out the overlap capacitances.
     - The table adds cgsol and cgdol. An AC gate-current run of a 10 um
       device at gm/ID 10 gave 1.256 fF/um, equal to the table.

3 Integration
=============
