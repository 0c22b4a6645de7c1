=======================================================
Load attempt 3: m = 0.32 on the drawn core's extraction
=======================================================

The third attempt at a shunt-peaked load was designed from the admittance
budget that the gain bench printed on the drawn core's extraction, and run
on its own extraction at the five corners. It raised RL to 86 ohm, took
Lload down to 1.2 nH and doubled the bleed to hold out_core's DC level
(design failure notes, section 8.3).

1 Circuit
=========

The load and the parts changed with it are listed below. The rest is the
circuits of commit 123fc50.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - Value
   * - RL
     - 86 ohm in rsil (w = 4 um, l = 49 um)
   * - Lload
     - 1.2 nH
   * - out_core capacitance
     - near 0.5 pF
   * - m at tt
     - 0.32 (0.30 to 0.60 at the other corners)
   * - Bleed
     - half of M1's current, twice the revision's quarter, to hold the DC
       drop on RL
   * - Rf
     - 500 ohm
   * - Bias reference resistor
     - rsil in series with rppd
   * - Netlist
     - extraction of the drawn core, bias and follower on their schematics

The noise bench counted the bleed's noise with the rest.

2 Budget
========

The budget was the one that the gain bench printed at code 15 on the
extraction of commit 2e5fb3c's core (design failure notes, section 8.1).
Its admittance at out_core at 4 GHz is given below, in mS as G / B.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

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

Without M2 and the load, out_core carried 0.450 pF at tt and 0.475 pF at
ss_hot_rc. The load branch of the tank read 67.4 ohm and 2.78 nH at tt, an
m of 1.36 (0.76 at ss_hot_rc). The attempt took out_core near 0.5 pF:

::

   m = L / (R^2 C) = 1.2 nH / ((86 ohm)^2 x 0.5 pF) = 0.32

3 Figures
=========

The figures below are from scratch runs of the project's benches on the
attempt's own extraction (``signoff sim signoff/tickpulse.toml BENCH
--corner CORNER --samples 0``), on the circuits of commit 123fc50 (design
failure notes, section 8.3). The gain is the gain after trim at 4 GHz, and
the code is the one that the corner's process picks at 27 C and 1.2 V. The
limits are those of the locked rows.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 13 13 11

   * - Figure
     - tt
     - ss_hot
     - ss_hot_rc
     - ss_cold
     - ff_cold
     - Limit
   * - Code at 27 C
     - 15
     - 15
     - 15
     - 15
     - 15
     - none
   * - Gain after trim (dB)
     - 10.85
     - 8.21
     - not settled
     - 11.21
     - 11.41
     - 10 to 15
   * - Flatness (+/- dB)
     - 1.13
     - 1.58
     - 1.99
     - 0.69
     - 0.44
     - at most 1.0
   * - NF (dB)
     - 4.04
     - 5.19
     - 5.18
     - 3.42
     - 3.39
     - at most 4.5
   * - S11, high range (dB)
     - -8.08
     - -9.08
     - -6.80
     - -9.69
     - -8.17
     - at most -6
   * - S11, low range (dB)
     - -9.15
     - -9.31
     - -11.35
     - -7.96
     - -7.72
     - at most -6
   * - Rollett K, high range
     - 2.84
     - 3.64
     - 3.39
     - 3.34
     - 2.65
     - at least 1
   * - Range step (dB)
     - 8.03
     - 7.23
     - 7.45
     - 8.65
     - 7.53
     - 8 to 12

The supply current at tt was 32.4 mA against the locked 32 mA, and the
cascode margin at ss_hot was -60 mV against the project's own 50 mV. At
ss_hot_rc the gain bench did not settle its held state, and the range bench
read 8.74 dB in the high range there. The cascode margin at the other corners and the
follower loss were not recorded.

4 Why it missed
===============

The peaked load gave so little gain that every corner picked code 15, the
top of the trim span. It missed the gain after trim at ss_hot, flatness at
tt, ss_hot and ss_hot_rc, NF at both hot corners, the range step at ss_hot,
ss_hot_rc and ff_cold, the supply current at tt and the cascode margin at
ss_hot. The tank of commit b105a26 (design failure notes, section 8.2,
attempt 3) misses none of these but NF at ss_hot, at 4.56 dB.

The shortfall is the one that the tickpulse-lna design plan, section 13,
works out from the out_core loads of the clean-clone CI run of commit
3b23cec at tt (0.385 pF, R of 58.7 ohm). A load at m = 0.41 gives about
50 ohm at 4 GHz there, against 97.8 ohm for the tank at m = 2.0, so the
same gain needs R near 150 ohm, 2.5 times the DC drop, which M2's 66 mV at
ss_hot_rc cannot give, or about twice M1's current, which breaks 32 mA at
tt. This attempt bought its gain with current (code 15 everywhere, 32.4 mA
at tt) and with a larger DC drop (-60 mV of margin at ss_hot), and still
missed the gain at ss_hot. The tank stays.
