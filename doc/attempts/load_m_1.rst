==============================================
Load attempt 1: RL 58 ohm with Lload 0.9 nH
==============================================

The specification asks for a shunt-peaked load with m = L/(R^2 C) of 0.30
to 0.55 at typical. This first attempt kept the revised core's RL and took
Lload down until m came near 0.41. It was run on the schematic of the
revised core, follower and bias (design failure notes, section 5).

1 Circuit
=========

The load and the parts around it are listed below. Everything not listed
was the revised core of that time. The notes record the trim and the
follower's stopper only as those in use then, without their values.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - Value
   * - RL
     - 58 ohm in rsil, the revision's value (design failure notes, section 5.1)
   * - Lload
     - 0.9 nH, against 2.5 nH for the tank of that time
   * - out_core capacitance
     - near 0.62 pF
   * - m at tt
     - 0.43 from these values, aimed at 0.41
   * - Other changes
     - none recorded
   * - Netlist
     - schematic

2 Budget
========

The load was sized from out_core's capacitance alone, near 0.62 pF on the
revised core's schematic, and from the specification's maximally flat m of
0.41. No branch-by-branch admittance of out_core was recorded for this
attempt. The gain bench's admittance tables came later, with the drawn
core's extraction (design failure notes, section 8.1).

The inductance follows from RL and the capacitance:

::

   L = m R^2 C = 0.41 x (58 ohm)^2 x 0.62 pF = 0.86 nH, taken as 0.9 nH
   m = 0.9 nH / ((58 ohm)^2 x 0.62 pF)        = 0.43

The tank it replaced, RL 58 ohm with Lload 2.5 nH on the same capacitance,
runs at m = 2.5 nH / ((58 ohm)^2 x 0.62 pF) = 1.2.

3 Figures
=========

The figures below are from ``signoff sim`` runs of the project's benches on
the schematic (design failure notes, section 5.2). The notes name no commit
for these runs; they entered the notes with commit 4d2b2e1. Only two
figures were recorded.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Figure
     - Corner
     - Value
     - Against
   * - Gain at 4 GHz at code 15, 27 C and 1.2 V (dB)
     - tt
     - 10.4
     - 13 dB trim target
   * - Flatness over 3.1 to 4.9 GHz (+/- dB)
     - ss_hot_rc
     - 1.39
     - at most 1.0

No gain after trim, NF, S11, headroom, supply current or range step was
recorded for this attempt, and no figure at ss_hot, ss_cold or ff_cold.

4 Why it missed
===============

Code 15, the top of the trim span, gave 10.4 dB at tt, 2.6 dB under the
13 dB that the picker aimed at, so no code could reach the target. Flatness
missed at ss_hot_rc by 0.39 dB. The notes give no analysis of the ripple.

The impedance that a load near m = 0.41 offers at 4 GHz is about half the
tank's at equal R and C. With the out_core loads of the clean-clone CI run
of commit 3b23cec at tt (0.385 pF, R of 58.7 ohm), m = 0.41 gives about 50
ohm against 97.8 ohm for the tank at m = 2.0 (tickpulse-lna design plan,
section 13). At equal M1 current the peaked load therefore gives less gain,
and the 10.4 dB of this attempt at code 15 agrees with that. The attempt was
not kept.
