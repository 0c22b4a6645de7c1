=========================
tickpulse-lna datasheet
=========================

1 Description
=============

tickpulse-lna is a differential low-noise amplifier for the 3.1 to 4.9 GHz
impulse-radio UWB receiver of a wearable patch. It takes the antenna signal
from a 100 ohm differential input and drives the RF port of the I/Q mixer
(200 ohm differential, 150 fF per side) with a flat voltage gain of 13 dB
by design. It is built in IHP SG13G2 with sg13_lv devices and runs from
1.08 to 1.32 V over -20 to 85 C. Gain is the differential voltage across
the mixer load over half the source voltage.

Each side is a cascode common-source stage (M1, M2) inside an Rf-Cf
resistive shunt-feedback loop, loaded by rsil in series with a lumped
inductor, and a series gate inductor completes the broadband match. The two
sides share no tail source, so the stage keeps its swing at 1.08 V. A
constant-gm bias, whose reference resistor is rsil in series with rppd
(about +1100 ppm/K), sets M1's gm, which sets the gain at 4 GHz where the
load is reactive, and carries a 4-bit current trim. A low gain range, chosen by one pin, switches
AC-coupled load and feedback branches. AC-coupled source followers,
re-biased from vdd, drive the mixer.

The load is a tank rather than the shunt-peaked load of the specification.
RL of 50 ohm, Lload of 2.4 nH and about 0.43 pF on the core output give
m = L/(R^2 C) of 1.78 at tt in the gain bench, which reads the load
branch at 4 GHz, and Lload resonates with the core output
near 4 GHz. The specification's m of 0.30 to 0.55 at tt is a locked row
(load_m) that is out of reach at 1.08 V. With the out_core loads of the
clean-clone CI run of commit 3b23cec at tt, m = 0.41 gives about 50 ohm at
4 GHz against about 98 ohm for the tank at equal R and C. The same gain
would then need R near 150 ohm, 2.5 times the DC drop, which M2's margin at
ss_hot_rc cannot give, or about twice M1's current, which breaks 32 mA at
tt. Three designed attempts are recorded in ``doc/attempts``, each in its
own file: RL of 58 ohm with Lload of 0.9 nH and RL near 100 ohm at 2.5 nH,
both on the schematic, and m = 0.32 on the extraction. The third missed the gain after
trim, flatness, NF, the range step and the supply current at corners where
the tank meets them (design failure notes, sections 5.2 and 8.3), so the
tank stays.

The block diagram shows one side of the signal path and the shared parts.

::

   rfin_p -- pad, ESD -- Lg -- C1 --+-- M1/M2 cascode --+-- core_p -- Ccpl -- follower -- out_p --> mixer
                                    |                   |
                                    +--- Rf -- Cf ------+  RL -- Lload -- vdd
                                    +- C - Rf_lo - S - C+  RL_lo - C - S - vss
                                 rhigh from vbias        (S: NMOS switch, channel at vss through rhigh)
   lna_bias: beta multiplier (rsil), start-up, 4-bit trim DAC, replica, wide-swing vcas reference
             --> vbias, vcas, vsfn
   range_lo --> buffer in lna_core --> gates of the range switches

The circuits are hand-written SPICE subcircuits, one a file: ``lna_core``
(the drawn gain core with its range switches and feedback parts),
``lna_bias`` and ``lna_follower``. ``lna_top`` adds the pads, ESD diodes,
the gate and load inductors (Q of 10 at 4 GHz, off the core), supply
decoupling and the estimated wire loads of the routes outside the drawn core.

2 Pins
======

The pins of ``lna_top`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Function
   * - rfin_p, rfin_n
     - input
     - RF input pads, 100 ohm differential, 0 V DC through the board's bias tees
   * - out_p, out_n
     - output
     - To the mixer RF port, DC-coupled, common mode 0.35 to 0.65 V over the corners
   * - range_lo
     - input
     - CMOS level, 1 selects the low gain range
   * - trim3 to trim0
     - input
     - Static binary current-trim code, trim3 the MSB
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - Ground

3 Operating conditions
======================

The amplifier is specified under the conditions below. Every bench feeds
vdd and vss through 1 nH bond wires and drives the pins through 1 kohm with
100 ps edges.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Source
     - 100 ohm differential through bias tees
   * - Load
     - 200 ohm differential with 150 fF from each side to ground
   * - Trim code
     - Picked once at 27 C and 1.2 V at the part's process, then held
   * - Control pins
     - Static, at vss or vdd

The sign-off corners hold each process at the supply, temperature and
passive corner that bounds it, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 18 38

   * - Corner
     - Process, supply, temperature
     - res, cap
     - Bounds
   * - tt
     - tt, 1.2 V, 27 C
     - typical
     - typical rows, current, pulse gain
   * - ss_hot
     - ss, 1.08 V, 85 C
     - bcs, wcs
     - headroom, gain, NF
   * - ss_hot_rc
     - ss, 1.08 V, 85 C
     - wcs, wcs
     - load pole, flatness droop
   * - ss_cold
     - ss, 1.08 V, -20 C
     - bcs, wcs
     - VGS stack, follower common mode, start-up
   * - ff_cold
     - ff, 1.32 V, -20 C
     - bcs, bcs
     - most peaking, Rollett K, largest gain

4 Electrical characteristics
============================

The table below holds every row of the specification and the project's own
rows, with the figure at each corner, where it comes from and its status.
It is generated by ``make datasheet-table`` from the full sign-off run named
in its first lines. Every transistor row, and every block run of the
model, is simulated on the project's own extraction of the drawn core
(section 9), with the bias and the follower, which the specification leaves
undrawn, on their schematics; the Source column says so. Figures are at the
trimmed code unless the row says otherwise. The figures quoted in the sections below come from the same
run unless they name another.

.. include:: datasheet_table.rst

5 Trim and gain range
=====================

The trim DAC adds binary legs of 7, 14, 28 and 56 fingers to a 60-finger
base in the replica branch, so the first step is the largest. The trim
picker runs the 16 codes at 4 GHz, 27 C and 1.2 V at the part's process and
passives, and picks the code whose high-range gain is nearest 13.2 dB, a tie
going to the lower code. 13.2 dB rather than 13 dB centres the spread over
supply and temperature: from 27 C and 1.2 V the held code loses about
2.1 dB at ss_hot_rc and gains about 1.1 dB at ff_cold. That code is then held over supply
and temperature. The gain rises with the code at every process, in steps of
at most 0.38 dB. On the extraction at tt the span runs from 10.38 dB at
code 0 to 13.26 dB at code 15, and tt picks code 14. Code 15 gives 12.75 to
13.67 dB over the processes, so the target lies less than 1 dB inside the
span at every process and beyond it at the ss process with wcs resistors,
which holds code 15, and tt's code lies above the 4 to 9 that the trim row
asks (section 11). The 415 ohm feedback, which holds flatness with the
follower's wire loads, lowered the gain at every code (design failure
notes, section 9.2).

The curves of this datasheet are drawn by ``make plots`` from ``signoff
sim`` runs of the flatness, s11, noise, gain and model benches at every
corner, on commit ab541fe and the extraction.

.. image:: trim.png
   :alt: Gain at 4 GHz against trim code at 27 C and 1.2 V at each corner's process

In the low range an NMOS switch closes RL_lo from the core output to vss,
and another closes Rf_lo across Rf. Each branch is AC-coupled, and each
switch channel is held at vss through rhigh, so a range change moves no DC
level. RL_lo, Rf and Rf_lo are rppd, so that rsil's temperature
coefficient leaves the step. The step at 4 GHz is 8.8 to 10.0 dB over the
corners, and S11 stays at or below -6 dB in both ranges.

.. image:: gain.png
   :alt: Gain after trim over frequency in both ranges at each corner

.. image:: s11.png
   :alt: Differential S11 over frequency in both ranges at each corner

6 Noise and linearity
=====================

The noise figure is taken from ``.noise`` with the source at 290 K. NF is
highest at the slow hot corners, 4.22 dB at ss_hot and 4.24 dB at
ss_hot_rc. At ss_hot the source carries 43.0% of the output noise at
4 GHz, against the 40.4% that 4.5 dB needs at 85 C; M1 carries 17.3%, Rf
12.5% and the follower 12.4%, of which 4.8% is the follower device, 3.7%
its sink, 1.9% its stopper, 1.5% the boost and 0.6% the re-bias resistor. The model's noise figure at
typical, cascaded from the noise of each block, is drawn as markers.

.. image:: nf.png
   :alt: Noise figure over frequency at each corner, with the model at tt

The input P1dB at 4 GHz is referred to the source's available power. The
model's figure comes from short large-signal runs of the core and the
follower, six levels each, fitted with a Rapp law and cascaded. The full
sweep on transistors (``make power-sweep``) drives the whole amplifier with
a 4 GHz tone at each power and reads the fundamental after 4 ns. Its points
are recorded in ``power_sweep.csv`` beside this datasheet, from commit
84b3ad4 with the drawn core's extraction, whose circuits are those of the
sign-off run. The two are compared at tt below, the model's figures from
the model bench's ``signoff sim`` run at tt on commit ab541fe.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Range
     - Model (dBm)
     - Transistors (dBm)
     - Difference (dB)
   * - High
     - -10.94
     - -10.69
     - 0.25
   * - Low
     - -3.44
     - -2.59
     - 0.85

The model holds the input network linear and takes each block's
compression at its own input, so a match that moves with level and the
harmonics passed between blocks are outside it. Which of them sets the
0.85 dB difference in the low range, or the 0.25 dB in the high range,
has not been analysed. Both ranges
meet their stretch limits of -16 and -8 dBm at every corner (section 4);
the high range is lowest at ss_hot_rc (-13.7 dBm in the model bench's
``signoff sim`` run of commit ab541fe).

.. image:: compression.png
   :alt: Gain at 4 GHz against input power at tt, model and transistors

7 Behavioural model
===================

``tickpulse/model.py`` gives each range's gain response, noise figure and
input P1dB at 4 GHz for system simulation. The input network (bias tees,
pads, ESD and gate inductors), the core with its load inductors and each
range, and the follower are run apart at the corner and the picked code,
each with its own bias block. Each run gives the block's differential
Z-parameters from 1 to 8 GHz with its ports open, its output noise with
four noiseless terminations across its input (short, open, a resistor and
a reactance), and, for the core and the follower, the 4 GHz fundamental at
six drive levels with the next stage's input as the load. The
Z-parameters are fitted by scikit-rf's vector fitting, the four noise runs
give each block's chain noise correlation matrix, and the levels give a
Rapp compression law. The blocks are then cascaded as chain matrices
between the 100 ohm source and the mixer load.

The model bench (``benches/model_bench.py``) runs the whole amplifier as
well and prints the model's gain at 4 GHz against it, worse of the two
ranges (gain_error_db), the model's own high-range gain (model_gain_db),
its noise figure (nf_db) and its P1dB in each range. The model agrees with
the transistors within 0.03 dB at every corner (section 4). The planted
fault of the model shortens the shunt-feedback resistors from 2.9 to 0.5 um,
about a sixth of their 415 ohm, which takes the model's gain to 4.76 dB
at tt and 3.00 to 5.98 dB over the corners (the sign-off's fault run in
the clean-clone CI run of commit 2ea5d83, its core drawn and extracted
again) and fails the model_gain row,
which the design meets at every corner; the sign-off's fault run judges
it.

``make touchstone`` writes the amplifier's mixed-mode S-parameters from 0.1
to 20 GHz in each range at tt as Touchstone 2.0 files
(``build/touchstone/tickpulse_high_tt.ts`` and ``tickpulse_low_tt.ts``).
The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Port
     - Mode
     - Reference impedance (ohm)
   * - 1
     - Differential input
     - 100
   * - 2
     - Differential output
     - 200
   * - 3
     - Common-mode input
     - 25
   * - 4
     - Common-mode output
     - 50

8 Start-up
==========

The beta-multiplier bias has a start-up circuit that senses the vcas
branch and pulls the multiplier out of its dead state. From a supply ramp
of 1 us the bias settles within 2% in 0.33 us after the ramp ends at the
slowest corner (ss_hot_rc), and the whole amplifier, followers included,
within 0.85 us. From a 100 us ramp both settle within 0.05 us.

9 Layout
========

The gain core is drawn by ``layout/lna_core.py`` with the kit's PCells, by
explicit placement and straps. M1 is placed in common centroid with dummies,
M2 sits in its isolated wells beside M1 so that each cascode node is one
short strap, each well enclosing only M2's active, gate bar and tie at the
kit's least enclosures (7.91 x 59.68 um), each feedback and range part sits beside the node it serves,
the halves are mirrored about the centre line, and a substrate-tie ring of
separate strips surrounds it. The core is 307.4 x 143.2 um (44007 um2).
It is clean in the kit's KLayout DRC, and the project's own measurement
finds no LU.b or wide-metal spacing violation. The source bus, the out_core
strap and the supply bar are each under 0.1 ohm.

The rows of the specification are taken on the project's own extraction of
the drawn core (``make extract``): Magic's devices and capacitors, with
identical fingers folded into instances with m and the isolation wells
added at their drawn size and nets. Magic puts 76.6 fF of wiring on each
core output, 170.8 and 170.4 fF on the cascode nodes, 98.8 and 98.7 fF on
the gates and 935 fF in all (``make extract`` on commit 2ea5d83). signoff's LVS cannot read the isolbox. The netgen match of
the extraction, the well check, a resistor body check and a comparison of
every device's size with the schematic stand in, and the item stays open.

.. image:: lna_core_layout.png
   :alt: Drawn gain core lna_core

10 Comparison with the source paper
===================================

The table below sets this design, at tt and at the worst corner of each
figure in the sign-off run of section 4, beside the measured results of
Feng Lisong et al., "A 0.18 um CMOS 3-5 GHz broadband flat gain low noise
amplifier", Journal of Semiconductors 31(2), 2010, section 4 and Table 1.

.. include:: datasheet_paper.rst

The gain, flatness, NF and input P1dB at tt are near the paper's. The
figure of merit at tt is about 0.4 times the paper's, mostly from power:
the supply current here counts the bias and both followers, about 11 mA
of the 30.1 mA at tt, where the paper's 9.6 mA is its differential core
circuit without its output buffer. S11 meets the specification's -6 dB
with 3.5 dB to spare at the worst corner, against the paper's -13 dB.

11 Open items
=============

The items below stand open in the pending list that CI prints, each with
its best figure. Their attempts are recorded in the design failure notes.

.. include:: datasheet_pending.rst
