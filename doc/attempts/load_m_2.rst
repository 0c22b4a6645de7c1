==============================================
Load attempt 2: RL near 100 ohm at 2.5 nH
==============================================

The second attempt at a shunt-peaked load with m near 0.41 kept the tank's
2.5 nH and raised RL until m came down to 0.41. Like the first, it was run
on the schematic of the revised core, follower and bias (design failure
notes, section 5).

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
     - near 100 ohm in rsil, against 58 ohm for the tank of that time
   * - Lload
     - 2.5 nH, the tank's own
   * - out_core capacitance
     - near 0.62 pF
   * - m at tt
     - 0.41
   * - Other changes
     - none recorded
   * - Netlist
     - schematic

2 Budget
========

The load was sized from out_core's capacitance alone, near 0.62 pF on the
revised core's schematic, with the inductance held at the tank's 2.5 nH. No
branch-by-branch admittance of out_core was recorded for this attempt.

The resistance follows from the inductance and the capacitance:

::

   R = sqrt(L / (m C)) = sqrt(2.5 nH / (0.41 x 0.62 pF)) = 99 ohm, near 100 ohm
   m = 2.5 nH / ((100 ohm)^2 x 0.62 pF)                  = 0.40

At equal current, RL near 100 ohm drops about 1.7 times the DC voltage of
the tank's 58 ohm, and that drop is taken from the cascode's headroom.

3 Figures
=========

The figures below are from ``signoff sim`` runs of the project's benches on
the schematic (design failure notes, section 5.2). The notes name no commit
for these runs; they entered the notes with commit 4d2b2e1. Three figures
were recorded.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Figure
     - Corner
     - Value
     - Against
   * - Gain at 4 GHz at code 15, 27 C and 1.2 V (dB)
     - tt
     - 12.6
     - 13 dB trim target
   * - Flatness over 3.1 to 4.9 GHz (+/- dB)
     - ss_hot_rc
     - 1.89
     - at most 1.0
   * - Headroom, VDS - VDS,sat (mV)
     - not recorded
     - 50
     - at least 50

No gain after trim, NF, S11, supply current or range step was recorded for
this attempt, and the notes do not name the corner of the headroom figure.

4 Why it missed
===============

Code 15 gave 12.6 dB at tt, still 0.4 dB under the 13 dB that the picker
aimed at, and flatness at ss_hot_rc was 1.89 dB, worse than the first
attempt's 1.39 dB. Headroom was down to 50 mV, the row's limit, so RL had
no room to rise further for the missing gain. The notes give no
analysis of the ripple.

The impedance that a load near m = 0.41 offers at 4 GHz is about half the
tank's at equal R and C. With the out_core loads of the clean-clone CI run
of commit 3b23cec at tt (0.385 pF, R of 58.7 ohm), m = 0.41 gives about
50 ohm against 97.8 ohm for the tank at m = 2.0, so equal gain needs R near
150 ohm, 2.5 times the DC drop (tickpulse-lna design plan, section 13).
This attempt stopped near 100 ohm with the headroom already spent. It was
not kept.
