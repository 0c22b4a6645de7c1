=============================
tickpulse-lna design failures
=============================

Each failure met while the first cut was built is listed with its cause and
its fix. The figures of section 1 come from scratch benches of each block,
run while it was sized and not kept in the project. Those of sections 2 and 3
come from the project's benches through ``signoff sim`` and ``signoff run``.
The figures of sections 1 to 6 are on the schematic, and those of section 7
on the drawn core's extraction where it says so.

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

The first integration of the three blocks (``signoff run
signoff/tickpulse.toml``, on the schematic) missed several rows that the
block benches had met. Three attempts are recorded for the rows still open.
The figures of each attempt are the worst corner of a whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Failure
     - Cause
     - Fix
   * - Integrated gain 7.5 dB at tt and mid code, against 9.9 dB expected
       from the block benches
     - The bleed copy in the bias still had the width for the first 18 um
       replica.
     - The copy scales with the 12 um replica (section 1).
   * - Common-mode Rollett K of 0.51 at ff_cold, high range
     - The 1 nH bond wires on vdd and vss resonate with the on-chip
       decoupling near 0.7 GHz, and with no tail source the core's
       common-mode loop runs through that resonance. A 2 ohm damper was far
       below the tank's characteristic impedance of about 11 ohm.
     - The damped branch is 19.2 pF with an 11 ohm rsil beside 9.6 pF
       undamped. K is now 1.76 or more in both modes and ranges.
   * - Trimmed gain spread 7.4 to 10.2 dB over 30 mismatch samples at tt
     - The beta-multiplier pair set the spread. Its error moves the
       replica current, vcas and the follower sink together, and in the
       worst sample vcas fell 0.1 V.
     - A multiplier ratio of 8 with larger devices, and larger bleed and
       sink references. The spread is now 11.20 to 11.78 dB.
   * - Supply current 32.7 mA at tt after the gain retune
     - The wider M2 kept M1 out of triode, so M1 drew more at a given code,
       and the trim moved to code 14.
     - The follower sinks went from 192 to 168 copies of the vsfn diode.
       The current is 31.6 mA at a cost of under 0.1 dB of gain.
   * - Gain after trim at ss_hot, attempt 1: 5.84 dB
     - At 85 C and 1.08 V the code picked at 27 C and 1.2 V drives M1 into
       triode (M1 VDS 0.19 V against a VDSAT of 0.26 V), and the follower
       lost 5.1 dB.
     - Attempt 2 follows.
   * - Gain after trim at ss_hot, attempt 2: 8.15 dB
     - M2 was widened to 288 um and placed with the followers in isolated
       p-wells (bulk on source, isolation well kept as an isolbox), the
       bleed rose to 72 units and Lload to 4.0 nH. The constant-gm bias
       still raises M1 to 10 mA at ss_hot, where M1 and M2 sit at the edge
       of triode.
     - Attempt 3 follows.
   * - Gain after trim at ss_hot, attempt 3: 7.27 and 7.94 dB
     - A larger bleed share (84 and 96 units) lifted the core output DC but
       added the bleed's output conductance and capacitance, so gain fell
       at every corner and flatness at ss_hot stayed at 1.45 and 1.35 dB.
     - Reverted to 72 units (8.11 dB). The row stays open. A lower M1
       current density and a vcas nearer vdd at 1.08 V are the remaining
       levers.
   * - Flatness at ss_hot, attempts 1 to 3: 1.29, 1.39 and 1.35 to 1.45 dB
     - The core output node holds about 0.55 pF against about 59 ohm, and
       its pole near 4 to 5 GHz is not peaked away by Lload. The off
       low-range load branch (1 pF coupling cap, its bottom plate and the
       128 um switches) is its largest load. Moving it off the output in a
       trial raised the gain 0.8 dB and halved the droop, but the range
       step then fell short.
     - The row stays open at 1.38 dB. A range network with less off-state
       capacitance is the remaining lever.
   * - NF at ss_hot, attempts 1 to 3: 6.82, 5.71 and 5.54 dB
     - M1 and M2 near triode at ss_hot lose gm, so the cascode and load
       noise rise.
     - The row stays open and follows the ss_hot headroom.
   * - Retune trials that were dropped
     - A 1.35 pF follower coupling cap added 0.1 dB at 4 GHz and lost at
       4.9 GHz. Sink L of 0.2 to 0.4 um broke the mirror to the vsfn diode.
       A 432 um M2 ran out of VDS at ss_hot. Lload of 5 to 6 nH lifted only
       the low band. One range switch across both sides removed the
       common-mode load and took K to 0.43 at ff_cold.
     - Not used.

4 Operating-point check
=======================

The failures below were met while the operating-point check against a
settled transient was added to the small-signal benches. Their figures come
from ``signoff sim`` runs of the first-cut circuits on the schematic, except
the last, which comes from walks with longer holds run through the bench's
own session on the extraction of commit 2e5fb3c and not kept.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Failure
     - Cause
     - Fix
   * - Gain 6.47 dB at code 5 in the trim search of the s11 and stability
       benches at tt, between 10.38 dB at code 4 and 10.77 dB at code 6
     - op stopped at a point where M1 and M2 carried 6.93 and 11.36 mA on
       their shared node. The currents of the kit's OSDI devices are not
       part of ngspice's convergence test, so a point that breaks KCL
       passed at the default reltol of 1e-3. The same cause gave the false
       point at ff, 1.08 V, 85 C and low resistance (out_core 0.25 V
       against 0.52 V from a ramp).
     - reltol = 1e-4 in every run of the configuration, which reached the
       settled state in both cases, and every small-signal bench compares
       its op with a transient from the ramped supply at every code of the
       search and at each state that it measures.
   * - Supply current 31.6 mA in op against 39.1 mA at the end of the
       settled transient in the S-parameter bench
     - The output ports were DC-blocked by 1 uF, which with the 100 ohm
       port charges over 100 us, far longer than the 4 us transient.
     - 2 nF blocks, which charge within 200 ns and add 0.8 ohm of
       reactance at 0.1 GHz.
   * - A walk through the sixteen codes from one ramp, each held 0.5 us,
       left out_core 7 mV short of its level at the ss process with wcs
       resistors (27 C, 1.2 V), more than the 5 mV that the check allows
     - After a code step M1's gate settles through the 33 kohm feed into
       its own capacitance and Cf multiplied by the core's DC gain, a time
       constant near 0.3 us, not the 76 ns of the feed and the gate alone.
     - Each state after the first is held 1.5 us, and the bench fails
       unless every compared node moved less than 0.5 mV (0.1% for the
       supply current) over the last 0.1 us of its hold. The worst drift
       is then 0.22 of that limit.

5 Revised core, follower and bias
=================================

The revision moved M1 toward moderate inversion, gave vcas a wide-swing
reference, replaced the follower and re-centred the trim. The figures below
come from ``signoff sim`` runs of the project's benches on the schematic,
except those of the block benches and scratch probes named as such, which
were run while each block was sized and are not kept in the project.

5.1 Blocks
----------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Failure
     - Cause
     - Fix
   * - Core gain stuck at 13.0 to 13.2 dB at tt and code 8 (probe)
     - A bleed of 53% of M1 sat at 0.37 V against its 0.35 V VDS,sat, with
       2.9 mS of output conductance on out_core.
     - A bleed of a quarter of M1 at high overdrive (72 um, L = 0.2 um),
       RL of 58 ohm.
   * - M2 margin -63 mV and vcas 0.13 V below vdd at ss_hot, code 15
       (probe)
     - M2 at 320 um and RL of 103 ohm left too little under vcas.
     - M2 at 440 um and a replica ratio of 15.25. The sum of the M1 margin
       and the vcas reserve is set by vdd - VGS2 - VDS,sat1, about 0.2 V.
   * - Range step 7.3 to 8.4 dB (gain bench, corners)
     - The feedback branch across Rf put its two coupling caps in series
       with Cf.
     - The branch spans out_core to the gate.
   * - Switches at 37% and 34% of their branches at ss_hot
     - Branch resistances sized before the switches.
     - Branches resized, the switches now at 18% and 19%.
   * - S11 -5.15 dB at tt once bottom plates were counted at 10%
     - C1's 135 fF plate had stayed fixed while C1 grew.
     - C1's bottom plate faces the gate, where it adds to Cgs.
   * - S11 -5.2 dB at ss_hot_rc with M1 at 512 um
     - The input Q was too high for a broadband match.
     - M1 at 390 um.
   * - op failed in the S-parameter deck at ss_hot and ss_cold with M2 at
       448 um (gmin and source stepping on an ESD diode, code 2)
     - A convergence failure, not a circuit fault.
     - M2 at 440 um, which converges at every code, range and corner.
   * - Follower input resistance -7.8 ohm from 1.1 to 4.5 GHz (block bench)
     - A follower into a capacitive load with a 100 ohm stopper.
     - Re-bias of 1.2 kohm from vdd, whose conductance holds the input
       resistance positive up to 20 GHz.
   * - Follower loss 4.20 dB at ss_hot_rc with a 0.2 V sink (block bench)
     - The sink follows the constant-gm current, 4 mA there.
     - A boost share of the sink driven from the opposite output, which
       cancels the port conductance in the differential mode.
   * - NF 4.11 dB at tt, code 14, with a 200 ohm stopper (noise bench)
     - The stopper noise lies in series with the follower gate.
     - 100 ohm with the 1.2 kohm re-bias, later 33 ohm (section 5.2).

5.2 Integration
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Failure
     - Cause
     - Fix
   * - Trim code 0 at ss and ff, 14.997 dB at ff_cold (gain bench)
     - The new follower lost 1.6 dB instead of 4.7 dB, so the whole
       amplifier had 3 dB more gain than the trim span was set for.
     - A trim unit of 7 fingers on a 57-finger base (later 60), a current
       ratio of 2.75 from code 0 to 15.
   * - Ripple 1.36 dB at ss_hot_rc, flatness attempt 1 of the revision
     - Lload of 3.5 nH with 0.62 pF on out_core resonated near 3.4 GHz, so
       the gain at 4 GHz followed 1/R^2 of rsil and drooped at high R.
     - Lload 2.5 nH.
   * - Ripple 0.95 dB at ss_hot_rc rose to 1.06 dB, flatness attempt 2
     - The netlist carried M2's isolation wells at an estimated 26 x 18 um
       against the drawn 60.5 x 14.9 um, and the larger well junction
       loads the cascode node.
     - The netlist takes the drawn size. The row stays open.
   * - Ripple 1.05 to 1.48 dB at ss_hot_rc, flatness attempt 3
     - Lload of 2.3 and 2.4 nH gave 1.05 dB, Rf of 400 and 430 ohm gave
       1.05 and 1.17 dB, and Rf of 430 ohm with Lload of 2.2, 2.8 and
       3.2 nH gave 1.13, 1.29 and 1.48 dB. Each drooped the top of the
       band at ss_hot_rc or lifted it at ff_cold.
     - Not used. The row stays open at 1.05 dB.
   * - Flatness met at ss_hot_rc (0.96 dB) with Lg of 1.95 nH, but gain
       after trim 9.96 dB and range step 7.87 dB there, flatness attempt 4
     - A smaller Lg moves the match peak up the band, which lifts the top
       of the band at ss_hot_rc but lowers the gain at 4 GHz, where
       ss_hot_rc already holds code 15. Lg of 2.0 and 2.1 nH gave 0.97 and
       1.01 dB of ripple there.
     - Not used, because it trades flatness for two rows that are met.
   * - NF 6.15 dB at ss_hot and 4.67 dB at tt, NF attempt 1 of the
       revision
     - The re-centred trim picks lower codes, so M1 carries less current.
     - Lload 2.5 nH, which lowered the gain at a given current: 5.68 dB at
       ss_hot and 4.39 dB at tt (attempt 2).
   * - NF 5.68 dB at ss_hot, attempt 2
     - A noise breakdown at ss_hot and code 8 (per-device .noise vectors of
       a scratch run) gave the source 31%, M1 17%, the follower stopper
       12%, the other follower devices 12%, Rf 10% and the bleed 6%.
     - A 33 ohm stopper: 5.16 dB at ss_hot, 3.89 dB at tt (attempt 3). A
       half boost gave 5.11 dB but 9.36 dB of gain at ss_hot_rc, and Rf of
       430 ohm gave 5.08 dB at ss_hot_rc with 1.17 dB of ripple. The row
       stays open at 5.31 dB.
   * - Load at m near 0.41 short of gain and flatness
     - With out_core near 0.62 pF, m = 0.41 needs 0.9 nH at RL of 58 ohm
       or RL near 100 ohm at 2.5 nH. The first gave 10.4 dB at code 15
       (tt, 27 C, 1.2 V) and 1.39 dB of ripple at ss_hot_rc, the second
       12.6 dB and 1.89 dB with 50 mV of headroom, on the trim and stopper
       of that time.
     - Not used. The load runs at m near 1.2 at tt with a tank near 4 GHz,
       and the departure stands in the pending list.
   * - Supply current 31.9 mA at tt against the 30 mA budget
     - The follower with its boost draws 7.4 mA a side, and tt picks code
       13 after the Lload change.
     - The 60-finger base moved tt to code 12 and 31.5 mA, inside the
       specification's 32 mA but over the budget.
   * - Core gain 13.2 dB at tt and code 8 against the 14.5 dB budget
     - Lload came down for flatness, and the plan's budget assumed a 3.5 dB
       follower loss against the 1.9 dB reached.
     - The row stays open, because the whole amplifier still reaches
       13 dB at code 12.
   * - Trim code 12 at tt, and 13 dB 0.44 dB inside the span at tt and
       -0.30 dB at ss_hot_rc
     - The gain spread between the resistor corners at 27 C and 1.2 V is
       1.8 dB, the 0.5 dB step limit holds the span near 4 dB, and a higher
       top current breaks the vcas reserve at ss_hot and code 15.
     - Rf of 430 ohm gave code 9 and 1.14 dB at tt, but 1.17 dB of ripple
       at ss_hot_rc. The rows stay open.

5.3 Layout
----------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Failure
     - Cause
     - Fix
   * - Strap over the bleed's gate rail ("pin xmblp.g has no free grid
       node")
     - The bleed's length and finger width were unpacked in the wrong
       order.
     - Unpacking fixed.
   * - Contacts did not fit 1 um buffer devices
     - Source bus and tie margins too narrow.
     - Source bus at least 1.6 um, tie margin 0.3 um.
   * - DRC M1.d, M1.b and M2.f
     - Gate pads of 0.075 um2, notches at ring strip joints, and a gate rail
       0.25 um from a drain bus joining the wide strap.
     - Pads 0.29 x 0.32 um, Metal1 bridges at every strip joint, drain bus
       started 0.6 um from the rail.
   * - No single ring strip was the only tie of the range buffer
     - Even strip counts put a joint on the centre line.
     - Odd strip counts, so one whole strip lies under the buffer.
   * - DRC M2.b at the short feedback-range resistor (l = 0.5 um)
     - Its two Metal2 landings, centred on the heads, sat 0.06 um apart.
     - Landings of a short resistor lean away from the body. Leaning every
       resistor's landing broke V2.c1 at a router via, so only short ones
       lean.
   * - signoff's LVS and pex cannot run on the core
     - Magic cannot extract the isolbox, and the schematic's isolbox is
       neither a subcircuit nor a device of the kit to signoff's LVS.
     - Listed as open. The kit's KLayout LVS stood in (``make lvs-kit``)
       until the project's own extraction replaced it (section 7).
   * - The kit's KLayout LVS found no schematic circuit
     - Its reader took the ``x`` lines of kit devices as calls to empty
       subcircuits.
     - The schematic copy gives each kit device its SPICE letter. Shorted
       dummies are dropped from the extracted netlist, and the isolbox,
       whose PCell text the layout script strips, is checked by geometry.

6 Model bench
=============

The failures below were met while the model bench was built. Their figures
come from ``signoff sim signoff/tickpulse.toml model --corner tt`` runs on
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Failure
     - Cause
     - Fix
   * - Every level of the large-signal runs read microvolts at the block
       input
     - ``reset`` restores every value set by ``alter``, so the source and
       load set before it fell back to the deck's 1 Tohm.
     - The source and load are set after ``reset``, inside the powered
       transient.
   * - The passive input block came out 4% from reciprocal at 4 GHz (Z12
       against Z21), and the cascade read 0.19 dB low against the whole
       circuit
     - The Z runs followed the settled-state transient with no ``op`` in
       between, so ``ac`` linearised about a point other than the
       operating point.
     - Every Z and noise run starts with ``op``, and the bench fails when
       the input block is more than 0.1% from reciprocal. The figure is
       now 6e-16 and the model is 0.012 dB from the circuit.

7 Drawn core and its extraction
===============================

The failures below were met while the core was drawn again by explicit
placement and brought onto its extraction. The figures of the first drawn
core come from a scratch copy of it extracted through signoff's
``extracted`` route. Those of the compact core come from ``make extract``
and from ``signoff sim`` runs on commit bf9729a or on patched copies of
commit 05b88ff, named in each entry.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Failure
     - Cause
     - Fix
   * - 134 fF of wiring on each core output and 213 fF on each cascode
       node (first drawn core), and the trim ran out of code at tt
       (12.55 dB at code 15)
     - A general maze router took its routes across half of the core's
       468 um width.
     - The core is drawn by explicit placement and straps: M2 in its wells
       beside M1, each feedback and range part beside its node, the halves
       mirrored. ``make extract`` gives 85.9 fF on each output and 174.1
       and 173.7 fF on the cascode nodes, 1012 fF in all, in 309.0 x
       149.6 um.
   * - ``op`` stopped with "timestep too small" in the input ESD diode at
       ss_hot_rc (first drawn core)
     - Newton from zero needed more than ngspice's default 100 iterations
       at code 3, gmin and source stepping gave up, and the transient op
       then ran the diode to NaN.
     - ``itl1=400`` in both configurations (200, 400 and 1000 iterations
       converged there). The operating-point check of every bench is
       unchanged. The gain bench at ss_hot_rc on the compact core converges
       (``signoff sim signoff/tickpulse.toml gain --corner ss_hot_rc``).
   * - The gain bench took 7 min 10 s at tt on the extraction against 80 s,
       and a tran bench ran past 25 minutes
     - Magic writes every finger as its own device (596 MOS instances
       against 14 in the schematic).
     - ``layout/extract.py`` folds identical parallel fingers into one
       instance with m (625 devices into 63 on the compact core). The gain
       at tt and code 15 was the same to 0.1 mdB, and the kit scales each
       mismatch draw with m x w x l.
   * - Fingers merged into one device with the summed width and ng moved
       the gain at code 15 from 12.55 to 13.27 dB
     - The kit divides the outer fringe capacitance by ng: 62 single
       fingers of M1 carry 115 fF of gate-to-drain capacitance, one device
       with ng of 62 carries 75 fF.
     - Every multi-finger device in cells/ is written as its drawn finger
       with m, so the schematic carries the fringe of the extraction.
   * - With every finger's fringe, the gain at tt fell to 12.47 dB at code
       15 and to 9.11 dB at ss_hot_rc, and the follower loses 2.58 and
       3.91 dB there (gain bench at tt and ss_hot_rc on the extraction)
     - The fringe of the follower's 178 fingers a side loads its input and
       output, and that of M1 and M2 out_core, on top of the drawn wiring.
       The schematic before the change gave 12.97 dB at code 12 at tt and
       10.10 dB at ss_hot_rc (the sign-off run of commit 6415bbc).
       No circuit size changed beyond what the layout needed.
     - Open. The rows that the extraction breaks stand in the pending list
       with their extracted figures; the margin recovery of the design
       plan, section 11, is the next step.
   * - signoff's LVS still stops at the isolbox
     - The isolbox is neither a defined subcircuit nor a device of the kit
       to it.
     - ``make extract`` runs ``signoff extract`` on a generated copy of the
       schematic without the isolbox lines, whose netgen match must report
       "Circuits match uniquely", reads each well's size and nets from
       Magic's extraction of the same GDS, and compares each resistor's
       body net with the schematic.
   * - Without the kit's KLayout LVS, a resistor body on the wrong net
       would pass
     - The kit's LVS compares each resistor's body net; the netgen match
       leaves resistor bodies out.
     - The body check of ``layout/extract.py``, with a test of a body on
       another net. The kit LVS also reported device sizes that differ by
       under 1% from the schematic, which the stand-in does not compare;
       the extraction simulates the drawn sizes, so they reach every row.
       ``layout/lvs.py`` was removed. The stand-in has since compared
       every device's size as well, within 1% and gate counts exactly.
   * - The planted missing-tie patch no longer applied to the compact core,
       and a version that left out the middle top strip failed the
       extraction's match ("port vss lacks 2 sg13_lv_nmos source/drain")
     - The range buffer's NMOS sources reach vss through that strip, so
       the fault's build stopped before the latch-up rule was read.
     - The patch draws that strip as a bare Metal1 bar without its p+ tap.
       In a patched copy the extraction passes and ``layout/rules.py``
       counts 2 LU.b violations against 0 in the product.
   * - The planted short-Rf patch (l = 0.5 um) failed the extraction's
       match: Rf and Rf_lo came out in parallel ("rppd: 2 in the layout, 4
       in the schematic")
     - The feedback line to Cf runs on Metal3 at the height of Rf's far
       end. With Rf as short as Rf_lo it ran through the Metal2-to-Metal5
       landing of Cfa and joined feedp to fbtopp.
     - The line is held 2 um above the Cfa landings, with a Metal2 riser
       when Rf is short. The product's GDS is unchanged (an XOR of every
       layer is empty), and in a patched copy the extraction passes and
       the model's gain at tt is 4.78 dB (``signoff sim
       signoff/tickpulse.toml model --corner tt``), so model_gain fails.


8 Margin on the extraction
==========================

Every row is taken on the drawn core's extraction, and the extraction took
the margin of the schematic. The budgets below were printed by the gain and
noise benches on the extraction of commit 2e5fb3c's core (``signoff sim
signoff/tickpulse.toml gain --corner tt,ss_hot_rc`` and the same for the
noise bench, on commits b20966d and 3a6ea9c, whose circuits are those of
2e5fb3c), at code 15. Each designed attempt below names the rows that it
works on.

8.1 Budget at the start
-----------------------

Each admittance is the branch current over the node voltage at 4 GHz in the
differential mode, from one AC run at the held code. The rows of a node sum
to zero. M2's row at out_core and M1's row at the cascode node carry the
signal current, so they appear as sources.

.. list-table:: Admittance at out_core, 4 GHz, code 15 (mS, G / B)
   :header-rows: 1
   :widths: 34 33 33

   * - Branch
     - tt
     - ss_hot_rc
   * - RL with Lload
     - 7.14 / -7.42
     - 6.99 / -5.56
   * - Bleed
     - 1.09 / 1.05
     - 0.76 / 1.05
   * - M2's drain
     - -11.68 / -3.90
     - -11.00 / -6.39
   * - Rf to the gate
     - 2.89 / 0.88
     - 2.57 / 1.02
   * - Low-range load branch, off
     - 0.13 / 1.03
     - 0.18 / 1.03
   * - Low-range feedback branch, off
     - 0.14 / 1.62
     - 0.13 / 1.65
   * - Follower input
     - 0.14 / 4.09
     - 0.14 / 4.52
   * - Wiring
     - 0.14 / 2.65
     - 0.23 / 2.67

.. list-table:: Admittance at the cascode node, 4 GHz, code 15 (mS, G / B)
   :header-rows: 1
   :widths: 34 33 33

   * - Branch
     - tt
     - ss_hot_rc
   * - M1's drain
     - -71.56 / -33.76
     - -55.92 / -34.66
   * - M2's source and bulk
     - 75.40 / 17.56
     - 59.38 / 15.58
   * - Isolation well
     - 0.00 / 17.45
     - 0.00 / 18.30
   * - Wiring
     - -3.84 / -1.25
     - -3.46 / 0.78

The core gain is M1's AC drain current per gate volt, times the share of it
that M2 passes to out_core, times the load impedance. These figures are
given in the next table.

.. list-table:: Core gain and load, 4 GHz, code 15
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - tt
     - ss_hot_rc
   * - M1 drain current per gate volt (mS)
     - 85.1
     - 62.2
   * - Share reaching out_core (dB)
     - -2.05
     - -2.85
   * - Load impedance (ohm, degrees)
     - 81.2, -18.5
     - 78.6, -30.1
   * - out_core capacitance without M2 and the load (pF)
     - 0.450
     - 0.475
   * - R and L of the load branch (ohm, nH)
     - 67.4, 2.78
     - 87.6, 2.77
   * - load_m = L / (R^2 C)
     - 1.36
     - 0.76
   * - gm x RL, gm / (omega C)
     - 5.65, 8.60
     - 5.55, 5.99
   * - Core gain, M1's gate to out_core (dB)
     - 14.74
     - 10.94

The noise split is given below as shares of the output noise at 4 GHz. The
source resistors are taken at the corner's temperature.

.. list-table:: Output noise at 4 GHz, code 15 (%)
   :header-rows: 1
   :widths: 34 33 33

   * - Contributor
     - tt
     - ss_hot_rc
   * - Source and bias tees
     - 42.4
     - 33.8
   * - M1
     - 14.1
     - 14.5
   * - M2
     - 4.0
     - 6.1
   * - Follower with its sink and boost
     - 13.0
     - 20.9
   * - Rf
     - 11.6
     - 9.5
   * - Bleed
     - 5.9
     - 6.5
   * - RL and Lload
     - 2.2
     - 3.2
   * - Input network
     - 6.5
     - 5.1
   * - Range branches, gate feeds, bias
     - 0.3
     - 0.3

The largest loss is at the cascode node. Of M1's current, only -2.05 and
-2.85 dB reach out_core. The isolation well's junction (17 to 18 mS, about
0.7 pF) and M2's own capacitance lie in that loss, together with M2's drain
capacitance, which the share counts. Outside the cascode, the closed loop
limits the gain. The input term is 1 / (1 + Rs (1 + A) / Zf), so a larger
core gain A lowers the input match term. At tt, 1 dB of core gain gives
about 0.6 dB of whole gain, and the ceiling is set by Rf over the source
resistance. NF 4.5 dB at 85 C needs the source at 40.4% of the output noise
at the corner's temperature.

8.2 Attempts
------------

Each attempt was run on its own extraction at the five corners (``signoff
sim signoff/tickpulse.toml BENCH --corner CORNER --samples 0`` for the gain,
flatness, noise, current and gain_code15 benches, on scratch copies of the
branch named in each attempt). The gain is the gain after trim at 4 GHz, and
the code is the one that the corner's process picks at 27 C and 1.2 V.

Attempt 1 works on out_core's loads and on the loop. The bleed put
1.09 + j1.05 mS on out_core and 5.9% of the output noise (6.5% at
ss_hot_rc), and it was needed only to hold out_core up against the drop on
RL. It is removed, and RL goes from 58 to 50 ohm to hold the drop. The core
gain is pressed under the closed loop, whose ceiling is Rf over the source
resistance, so Rf goes from 360 to 500 ohm. The figures are from commit
4577316 with the bias's reference resistor in rsil alone, as before.

.. list-table:: Attempt 1, no bleed, RL 50 ohm, Rf 500 ohm
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_hot_rc
     - ss_cold
     - ff_cold
   * - Code at 27 C (gain at code 15, dB)
     - 6 (14.27)
     - 0 (14.96)
     - 11 (13.59)
     - 0 (14.96)
     - 1 (14.52)
   * - Gain after trim (dB)
     - 12.99
     - 9.55
     - 9.84
     - 13.80
     - 15.24
   * - Flatness (+/- dB)
     - 0.50
     - 0.91
     - 1.29
     - 0.87
     - 1.10
   * - NF (dB)
     - 3.76
     - 5.72
     - 4.91
     - 3.30
     - 2.95
   * - Cascode margin (mV)
     - 51
     - 44
     - 47
     - 51
     - 54
   * - Follower loss (dB)
     - 2.49
     - 2.89
     - 3.89
     - 2.08
     - 1.44

Code 15 now gives 13.6 to 15.0 dB at 27 C, 1.1 to 2.5 dB more than before,
and the supply current at tt is 26.6 mA at code 6. The gain moved with
temperature far more than the trim can hold, so the window broke at both
ends. ss_hot_rc lost 3.2 dB from 27 C and 1.2 V at its held code, and
ff_cold gained 2.2 dB. The ss process with low resistance picks code 0, so
M1 runs 4.6 mA at ss_hot and its NF is 5.72 dB. At 4 GHz the load is
reactive, so the gain follows gm, and the rsil reference (+3100 ppm/K)
moves gm by -15% at 85 C and +17% at -20 C. That drift, not the load, is the
next term.

Attempt 2 works on the gm term of the budget (M1's drain current per gate
volt, 85.1 mS at tt against 62.2 mS at ss_hot_rc). The reference resistor
becomes rsil (0.28 kohm) in series with rppd (0.6 kohm), so its temperature
coefficient falls to about +1100 ppm/K, at the same value at 27 C. The
specification's rsil stays in the multiplier. The gain's tracking of gm x RL
over temperature is traded for a gm that holds, because at 4 GHz the gain
follows gm. The figures are from commit 4577316.

.. list-table:: Attempt 2, reference resistor of rsil and rppd
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_hot_rc
     - ss_cold
     - ff_cold
   * - Code at 27 C (gain at code 15, dB)
     - 8 (14.06)
     - 3 (14.72)
     - 12 (13.49)
     - 3 (14.72)
     - 3 (14.47)
   * - Gain after trim (dB)
     - 13.06
     - 10.95
     - 10.81
     - 13.37
     - 14.27
   * - Flatness (+/- dB)
     - 0.49
     - 0.70
     - 1.15
     - 0.80
     - 1.04
   * - NF (dB)
     - 3.67
     - 4.95
     - 4.50
     - 3.41
     - 3.23
   * - Cascode margin (mV)
     - 52
     - 49
     - 47
     - 54
     - 54
   * - Follower loss (dB)
     - 2.63
     - 2.91
     - 3.60
     - 2.38
     - 1.86

Every gain after trim now lies between 10.8 and 14.3 dB. The drift from
27 C and 1.2 V is -2.2 dB at ss_hot_rc and +1.3 dB at ff_cold, 3.5 dB in
all against 4.24 dB before. The supply current at tt is 26.5 mA at code 8.
Flatness still misses at ss_hot_rc (1.15 dB, the top of the band droops)
and at ff_cold (1.04 dB, the top rises). NF misses at ss_hot (4.95 dB) and,
by 0.002 dB, at ss_hot_rc. The cascode margin misses at the two hot corners
(47 and 49 mV), and the vcas reserve at code 15 falls to 149 mV at ss_hot
against 150 mV. At ss_hot_rc the share of M1's current that reaches out_core
is -3.10 dB, and M2 carries 6.9% of the noise (8.7% at ss_hot). Both come
from the cascode node, which is the next term.

Attempt 3 works on the cascode node, whose share of M1's current was the
largest loss (-3.10 dB at ss_hot_rc in attempt 2). The isolation well was
17.45 and 18.30 mS of susceptance there at 4 GHz, about 0.7 pF, because
the well enclosed M2's buses as well as its fingers. Each well now encloses
only M2's active, gate bar and tie at the kit's least enclosures (7.91 x
59.68 um against 17.25 x 60.5 um), and M2's source bus lies over the tie.
Three smaller changes go with it, each on its own row. Lload goes from 2.5
to 2.4 nH, which moves the tank's resonance up against the droop at the top
of the band at ss_hot_rc. RL_lo goes to rppd, so that rsil's temperature
coefficient leaves the range step. The vcas reference copy of M2 runs at
w = 4.5 um (M2 / 98), which lifts vcas's reserve at code 15 at ss_hot from
149 to 151 mV. The trim picker aims at 13.2 dB at 27 C and 1.2 V, so the
held code centres the spread. The figures are from commit b105a26.

.. list-table:: Attempt 3, compact isolation wells, Lload 2.4 nH, picker at 13.2 dB
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_hot_rc
     - ss_cold
     - ff_cold
   * - Code at 27 C (gain at code 15, dB)
     - 10 (13.88)
     - 5 (14.47)
     - 14 (13.36)
     - 5 (14.47)
     - 6 (14.25)
   * - Gain after trim (dB)
     - 13.25
     - 11.39
     - 11.06
     - 13.48
     - 14.42
   * - Flatness (+/- dB)
     - 0.39
     - 0.47
     - 0.98
     - 0.79
     - 0.99
   * - NF (dB)
     - 3.45
     - 4.56
     - 4.26
     - 3.16
     - 2.96
   * - Cascode margin (mV)
     - 51
     - 48
     - 44
     - 54
     - 54
   * - Follower loss (dB)
     - 2.65
     - 2.95
     - 3.61
     - 2.43
     - 1.95
   * - Share of M1's current at out_core (dB)
     - -1.42
     - -1.61
     - -2.41
     - -0.79
     - -0.51
   * - Isolation well at the cascode node (mS, B)
     - 7.14
     - 7.52
     - 7.52
     - 7.09
     - 6.80

The well's susceptance fell to 7.1 to 7.5 mS, and the share at ss_hot_rc
rose from -3.10 to -2.41 dB. Code 15 at 27 C gave 0.13 to 0.25 dB less than
in attempt 2 although the share rose, so the codes rose (10 at tt against
8). No run separated the well from Lload: at 2.4 nH the tank resonates
above 4 GHz, where its impedance at 4 GHz is lower.
Flatness is now met at every corner (0.98 dB at ss_hot_rc, 0.99 dB at
ff_cold), NF is met at ss_hot_rc (4.26 dB) and misses at ss_hot by
0.06 dB, and the supply current at tt is 28.0 mA at code 10. The gain after
trim lies between 11.06 and 14.42 dB; the drift from 27 C and 1.2 V is
-2.14 dB at ss_hot_rc and +1.22 dB at ff_cold, 3.36 dB in all. The noise
split of the noise bench at the two hot corners is given below.

.. list-table:: Attempt 3, output noise at 4 GHz at the held code (%)
   :header-rows: 1
   :widths: 34 33 33

   * - Contributor
     - ss_hot (code 5)
     - ss_hot_rc (code 14)
   * - Source and bias tees
     - 40.0
     - 42.7
   * - M1
     - 17.6
     - 16.5
   * - M2
     - 5.1
     - 4.4
   * - Follower with its sink and boost
     - 15.7
     - 17.5
   * - Rf
     - 10.4
     - 8.8
   * - RL and Lload
     - 4.0
     - 3.4
   * - Input network
     - 6.7
     - 6.5
   * - Range branches, gate feeds, bias
     - 0.4
     - 0.3

4.5 dB at 85 C needs the source at 40.4%, so ss_hot misses by 0.4 points
of source share. ss_hot holds code 5, the code that its process and
resistor corner pick at 27 C and 1.2 V (ss_cold holds the same); M1 then
runs at 6.85 mA and its
share is the largest after the source's. The follower, at 15.7 and 17.5%,
is the next term, and the same follower's loss misses at ss_hot_rc.

Rows still missed after the three attempts, which stay in the pending list
with these figures:

- Cascode margin at the hot corners: 48 mV at ss_hot and 44 mV at
  ss_hot_rc (49 and 47 mV in attempt 2). The margin is M1's. ss_hot_rc now
  holds code 14 against 12, and M1 at 7.8 mA needs more VDS,sat.
- Follower loss at ss_hot_rc: 3.61 dB (3.89 and 3.60 dB in attempts 1 and
  2). A follower sink 30% larger, tried on attempt 3's circuits, lowered
  the codes and with them M1's current, so NF rose; it was not kept.
- NF at ss_hot: 4.56 dB (5.72 and 4.95 dB in attempts 1 and 2).
- Trim code at tt: 10 against 4 to 9 (6 and 8 in attempts 1 and 2). The
  picker's 13.2 dB and the lower gain at code 15 both raised it.
- Target at least 1 dB inside the trim span at 27 C: 0.68 dB at tt and
  0.16 dB at ss_hot_rc. Code 15 gives 13.88 dB at tt and 13.36 dB at the ss
  process with wcs resistors, against the 14.0 dB that the gain reserve
  asks, and 14.2 dB that the 1 dB with the 13.2 dB target needs.

Two side tries on attempt 3's circuits were run on scratch copies and not
kept. M1 and M2 10% wider raised the cascode margin to 59 to 66 mV but put
flatness at ss_hot_rc at 1.31 dB. Lload at 2.6 nH left flatness at
ss_hot_rc at 1.06 dB.

8.3 The shunt-peaked load against the tank
------------------------------------------

The specification names a shunt-peaked load, m = L / (R^2 C) between 0.30
and 0.55 at tt. Two tries at m near 0.41 are recorded in section 5.2. The
third was designed from the budget of section 8.1: out_core near 0.5 pF,
the bleed doubled to half of M1's current to hold the DC drop, RL of
86 ohm in rsil (w = 4 um, l = 49 um), Lload 1.2 nH, Rf 500 ohm and the reference
resistor of rsil and rppd, on the circuits of commit 123fc50. It ran at
m = 0.32 at tt (0.30 to 0.60 at the other corners), and its noise was
counted with the bleed's. Its figures are from scratch runs of the same
benches on its own extraction; the tank's are attempt 3's.

.. list-table:: Tank (attempt 3) against the shunt-peaked load, extraction
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Figure, tank / peaked
     - tt
     - ss_hot
     - ss_hot_rc
     - ss_cold
     - ff_cold
   * - Code at 27 C
     - 10 / 15
     - 5 / 15
     - 14 / 15
     - 5 / 15
     - 6 / 15
   * - Gain after trim (dB)
     - 13.25 / 10.85
     - 11.39 / 8.21
     - 11.06 / not settled
     - 13.48 / 11.21
     - 14.42 / 11.41
   * - Flatness (+/- dB)
     - 0.39 / 1.13
     - 0.47 / 1.58
     - 0.98 / 1.99
     - 0.79 / 0.69
     - 0.99 / 0.44
   * - NF (dB)
     - 3.45 / 4.04
     - 4.56 / 5.19
     - 4.26 / 5.18
     - 3.16 / 3.42
     - 2.96 / 3.39
   * - S11, high range (dB)
     - -9.09 / -8.08
     - -9.59 / -9.08
     - -8.60 / -6.80
     - -9.57 / -9.69
     - -8.35 / -8.17
   * - S11, low range (dB)
     - -8.51 / -9.15
     - -9.37 / -9.31
     - -9.55 / -11.35
     - -8.26 / -7.96
     - -7.97 / -7.72
   * - Rollett K, high range
     - 2.34 / 2.84
     - 3.59 / 3.64
     - 2.60 / 3.39
     - 3.44 / 3.34
     - 2.15 / 2.65
   * - Range step (dB)
     - 9.76 / 8.03
     - 9.68 / 7.23
     - 9.29 / 7.45
     - 10.41 / 8.65
     - 9.46 / 7.53

The supply current at tt was 28.0 mA with the tank and 32.4 mA with the
peaked load, which picks code 15 at every corner. At ss_hot_rc the peaked
load's gain bench did not settle its held state; its range bench read
8.74 dB in the high range there. Its cascode margin at ss_hot was -60 mV.
The peaked load misses the gain after trim at ss_hot, flatness at three
corners, NF at both hot corners, the range step at three and the supply
current, where the tank misses none of these but NF at ss_hot. The tank
stays, and the shunt-peaked load stays in the pending list with these
three attempts.

8.4 Layout
----------

Two layout failures were met while drawing attempt 3, on builds of the
layout: the second by the drc item of ``signoff run signoff/lna_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - With RL_lo in rppd, its landing's line shorted Rf_lo's
     - RL_lo in rppd is 2 um long, far shorter than in rsil, so its
       landing, where Cl and its switch are placed, sat low beside Rf_lo's
       and Cfa, and the drawn layout shorted the nets of the two landings.
       Raised to 3 um above Cfa, Cl's switch met Cfa's switch.
     - RL_lo is drawn before Rf_lo and its landing rises on Metal2 to 8 um
       above Cfa, which clears the switches.
   * - Cnt.b, 12 errors at the top corners of the tie ring (0.17 against
       0.18 um)
     - The ring's strips abut, and the ptap1 PCell centres its contacts, so
       a strip's end contact can sit 0.07 to 0.09 um from its end. The
       taller core moved a side strip's length to where its last contact
       row met the top strip's first.
     - Each strip stops 0.05 um short of the strip it meets, and plain p+
       active with its pSD fills the gap, so contacts across a joint are at
       least 0.19 um apart at any strip length.

9 Release margin with the follower's wire loads
===============================================

The rows below are taken on the drawn core's extraction with the follower's
estimated wire loads in its schematic (gate, output and boost-gate wiring,
about 0.8 fF per gate finger, scaled from the drawn core). Each figure comes
from ``signoff sim signoff/tickpulse.toml BENCH --corner CORNER --samples
0`` runs of the gain, flatness, range, s11, noise, current and gain_code15
benches on the commit named in each entry, its core extracted by ``make
extract``. The gain is the gain after trim at 4 GHz; the code is the one
that the corner's process picks at 27 C and 1.2 V. The targets of this step
were NF at most 4.35 dB, flatness at most 0.9 dB, gain after trim 10.5 to
14.5 dB, follower loss at most 3.5 dB and 30 mA at tt, at every corner and
within the specification's rows.

9.1 The wire loads
------------------

With the wire loads in place (commit cd99060), flatness at ss_hot_rc read
1.362 dB against the 0.98 dB that the same circuit gave without them. The
follower loss rose to 4.00 dB at ss_hot and 4.65 dB at ss_hot_rc, and the
gain after trim at ss_hot_rc fell to 9.67 dB.

.. list-table:: Wire loads in place, before the attempts (commit cd99060)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_hot_rc
     - ss_cold
     - ff_cold
   * - Code
     - 15
     - 13
     - 15
     - 13
     - 13
   * - Gain after trim (dB)
     - 12.80
     - 10.84
     - 9.67
     - 13.46
     - 14.46
   * - Follower loss (dB)
     - 3.58
     - 4.00
     - 4.65
     - 3.47
     - 2.83
   * - NF (dB)
     - 3.22
     - 4.13
     - 4.33
     - 2.76
     - 2.63

The supply current at tt was 31.8 mA. The budget that the attempts worked
on was printed by the gain bench at ss_hot_rc: the follower's output node
carried G 4.9 mS and B 22.1 mS at 4 GHz, of which the sink gave 3.6 mS of
B, the boost 2.4 mS, the boost's gate feed 3.5 mS, the isolation wells
3.4 mS, the wiring 5.3 mS and the mixer port 3.8 mS, against a follower gm
of 30 mS. The noise bench's split of the follower's share at ss_hot was
5.1% for the device, 3.5% for its stopper, 0.6% for the re-bias resistor,
4.8% for the sink and 2.0% for the boost.

9.2 Attempts
------------

Attempt 1 (commit d674c89, with the benches' nodesets of commit 03b5bcc)
works on the follower's output node and on its own contributors. Every
follower device is drawn in 4 um fingers, so the per-finger wiring falls
by half; the sink and boost run at twice the reference density, which
halves their drain, well and wiring capacitance and lowers the sink's gm
per mA; the isolation wells are drawn compact; the stopper falls from 33
to 15 ohm. B at the output node at ss_hot_rc fell from 22.1 to 14.1 mS.

.. list-table:: Attempt 1, 4 um fingers, denser sink and boost, 15 ohm stopper
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_hot_rc
     - ss_cold
     - ff_cold
   * - Code
     - 10
     - 6
     - 14
     - 6
     - 6
   * - Gain after trim (dB)
     - 13.21
     - 11.46
     - 11.13
     - 13.51
     - 14.30
   * - Flatness (+/- dB)
     - 0.42
     - 0.41
     - 0.87
     - 0.81
     - 1.002
   * - NF (dB)
     - 3.33
     - 4.31
     - 4.09
     - 2.98
     - 2.86
   * - Follower loss (dB)
     - 2.62
     - 3.00
     - 3.45
     - 2.50
     - 2.02
   * - Sink VDS - VDS,sat (V)
     - 0.285
     - 0.107
     - 0.174
     - 0.105
     - 0.390
   * - Supply current (mA)
     - 28.19
     - 27.28
     - 24.98
     - 26.23
     - 32.44

It met NF, the follower loss and the gain after trim at every corner, but
flatness at ff_cold read 1.002 dB, over the specification's 1 dB. There the
gain rises across the band (12.67 dB at 3.1 GHz to 14.54 dB at 4.9 GHz),
while at ss_hot_rc it falls (11.33 to 9.63 dB, 0.87 dB).

Attempt 2 (scratch copies of commit d674c89, not kept) works on the
follower's current with a slope in temperature. Its budget is the review's
finding 47: flatness of 0.9 dB at ff_cold needs about 0.65 times the
follower's current there, and the sink had 0.39 V of VDS - VDS,sat at
ff_cold and 0.107 V at ss_hot to give. The branch moved is the sink
reference: a rppd resistor from vsfn to vss takes a third of the
sink reference's current at 27 C, more when cold, and the reference leg
grows to 72 units to put the current at 27 C back. It left flatness at
ff_cold at 1.004 dB and put it at 0.92 dB at ss_hot_rc, with the follower
loss at ss_hot_rc at 3.68 dB; a resistor taking half gave 3.86 dB there. The
rising gain at ff_cold is the tank's peak above the band seen through the
closed loop, and the follower's current barely moves it.

.. list-table:: Attempt 2, follower current sloped in temperature
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_hot_rc
     - ss_cold
     - ff_cold
   * - Code
     - 11
     - 7
     - 15
     - 7
     - 6
   * - Gain after trim (dB)
     - 13.27
     - 11.56
     - 10.88
     - 13.54
     - 14.31
   * - Flatness (+/- dB)
     - 0.41
     - 0.41
     - 0.92
     - 0.78
     - 1.004
   * - Follower loss (dB)
     - 2.72
     - 3.08
     - 3.68
     - 2.66
     - 2.01

Attempt 3 (commit ab541fe) moves the loop. On attempt 1's circuits Rf held
10.8% of the output noise at ss_hot, 9.1% at ss_hot_rc and 11.1% at
ff_cold, so a lower Rf costs some NF, which attempt 1 had in hand at
4.31 dB against 4.35. Rf goes from 500 to 415 ohm, which lowers the loop
gain and with it both the rise at ff_cold and the fall at ss_hot_rc. The
follower's coupling cap goes from 0.73 to 1.0 pF (divider loss 1.2 to
0.9 dB), and the sink reference from 9.6 to 8.6 units to hold the supply
current, since the trim picks higher codes for the gain.

.. list-table:: Attempt 3, Rf 415 ohm, 1.0 pF coupling, sink reference 8.6 units
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_hot_rc
     - ss_cold
     - ff_cold
   * - Code
     - 14
     - 10
     - 15
     - 10
     - 10
   * - Gain after trim (dB)
     - 13.16
     - 11.44
     - 10.61
     - 13.45
     - 14.23
   * - Flatness (+/- dB)
     - 0.365
     - 0.342
     - 0.853
     - 0.705
     - 0.889
   * - NF (dB)
     - 3.27
     - 4.22
     - 4.24
     - 2.92
     - 2.80
   * - Follower loss (dB)
     - 2.47
     - 2.82
     - 3.32
     - 2.35
     - 1.86
   * - Sink VDS - VDS,sat (V)
     - 0.307
     - 0.133
     - 0.193
     - 0.130
     - 0.419
   * - Supply current (mA)
     - 30.14
     - 29.28
     - 24.79
     - 28.11
     - 34.09
   * - S11, high range (dB)
     - -10.85
     - -11.83
     - -9.68
     - -11.45
     - -9.54
   * - Rollett K, high range
     - 1.91
     - 2.71
     - 2.37
     - 2.59
     - 1.67

Attempt 3 is kept. The noise split of the follower's share at ss_hot is now
4.8% for the device, 1.9% for the stopper, 0.6% for the re-bias resistor,
3.7% for the sink and 1.5% for the boost (12.4% in all), and the source
carries 43.0%. Two targets are still missed:

- The supply current at tt is 30.14 mA against the 30 mA target (the
  specification's row, 32 mA, is met). The trim's code 14 at tt runs M1
  at 9.9 mA.
- The core gain at code 8 and tt is 14.05 dB against the 14.5 dB of its
  own row (14.67 dB on attempt 1). The 415 ohm feedback and the larger
  coupling cap load out_core more; the trim's higher code puts the whole
  gain back (13.16 dB at tt). The row stays in the pending list.

Side variants of attempt 3 were run at the same corners on scratch copies
and not kept. Rf at 415 ohm alone gave flatness 0.934 dB at ff_cold and
31.98 mA at tt; Rf at 457 ohm, 0.989 dB and 29.67 mA; Rf at 415 ohm with the
1.0 pF coupling, 0.918 dB and 30.43 mA. The sink reference at 8.4 units
picked code 15 at tt and drew 30.71 mA. Rf at 457 ohm with the 1.0 pF
coupling and 8.4 units drew 28.39 mA at tt but put flatness at 0.95 dB at
ss_hot_rc.

9.3 Operating point and crossings
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - op failed at ss_hot_rc (85 C, 1.08 V) with Rf at 415 ohm
     - The follower's gates sit at the supply through their re-bias
       resistors, and the benches' nodesets started them at 0 V.
     - The benches set the follower gates to 1.1 V beside the input nodes.
       Nodesets on the load nodes were tried as well and removed: they
       broke the walk's transient op at a supply of 0 V.
   * - op ended on the dead state at ss_cold (vbias 0.01 V at codes 2 and
       8 of the gain bench)
     - After gmin and source stepping, ngspice's last resort is a transient
       from zero without a supply ramp, and it ends where the bias never
       started. A ramped ``optran`` was tried first and left 14 of 16
       codes dead.
     - The bias check runs op again at gmin a decade either way when vbias
       is outside 0.25 to 1.0 V, as for an op that fails outright.
   * - The untrimmed gain at ss_cold read -30.8 dB (core gain -13.85 dB)
       while its op matched the walked state to 0.1 uV
     - The retried op had restored the default gmin, and the AC analysis
       after it runs its own op, which fell on the dead state again. Read
       in the gain bench's figures of the first five-corner run.
     - The gmin that found the running state stays set until the next
       change of conditions or the next walk; the rerun reads 13.19 dB.
   * - The gain mismatch row at tt had no value: sample 6 of 30 stopped at
       code 12 of the trim search, op failing at every gmin ("Transient op
       failed, timestep too small", at an input ESD diode)
     - Only on the netlist that the gain bench probes for its admittance
       tables, whose zero-volt sources split every core and follower node;
       the unprobed netlist found each code's op. Removing or moving any
       one nodeset also let that code through, so the failure lay in the
       Newton path, not in the circuit. itl1 = 500, srcsteps = 50 or
       gminsteps = 50 did not mend it.
     - Every bench deck of the whole LNA puts 1 Tohm from each node to
       ground (``.options
       rshunt=1e12``), a conductance on the matrix diagonal without noise.
       The 30 samples then all ran (12.89 to 13.24 dB), and the benches'
       figures at the five corners were unchanged to the printed digits,
       with fewer gmin retries.
   * - At the crossings ff_hot_highr and tt_hot_low, M2's VDS - VDS,sat read
       -15 and -4.6 mV (crossings record, section 2)
     - With Rf at 415 ohm the trim picks codes 15 and 14 there (12 and 10
       before), M1 draws more current through RL, and out_core falls to
       0.44 and 0.47 V at 85 C and 1.08 V.
     - Not mended: the cascode margin at hot misses at the locked corners
       too. Listed in the pending list.
   * - The gain bench at the crossing ss_cold_highr stopped on its own
       settling check (core_p 0.59 mV over the last 0.1 us, against 0.5 mV)
     - The step from code 8 to code 15 settles through the gate feed (rhigh
       from vbias) with a time constant near 0.35 us at -20 C with wcs
       resistors, longer than the 1.5 us hold allows for.
     - Not mended: the trim code is static and the locked corners settle
       within the holds. Listed in the pending list; a scratch run with
       3 us holds read 13.08 dB after trim.
