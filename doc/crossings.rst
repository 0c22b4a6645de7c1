=============================
tickpulse-lna crossings runs
=============================

The locked corners pair each process with one supply, temperature and
passive corner. The crossings below combine them the other way, where a
block can stop working although every locked corner passes. They are kept
in ``crossings/tickpulse.toml``, which includes the sign-off configuration
and adds its own corners, so CI does not run them. ``make crossings`` runs
every bench of the amplifier once at each crossing and the highest code at
the slow hot corners, and ``tools/crossings.py`` writes the table of
section 3 from those runs.

1 Corners
=========

The crossing corners are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 12 38

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - res, cap
     - Case
   * - ff_hot_lowr
     - ff
     - 1.08
     - 85
     - bcs, bcs
     - Fast devices at low supply, where the first cut's op went false
   * - ff_hot_highr
     - ff
     - 1.08
     - 85
     - wcs, wcs
     - Fast devices with the lowest load pole
   * - ss_cold_highr
     - ss
     - 1.08
     - -20
     - wcs, wcs
     - Largest VGS stack with high resistance
   * - tt_hot_low
     - tt
     - 1.08
     - 85
     - typical
     - Typical devices at the hot, low-supply end
   * - ss_hot_high
     - ss
     - 1.32
     - 85
     - bcs, wcs
     - Slow devices at high supply
   * - ss_hot, ss_hot_rc
     - ss
     - 1.08
     - 85
     - locked
     - Code 15 held instead of the picked code (gain_code15)

2 Results
=========

The runs of 2026-12-24 were made by ``make crossings`` on the circuits of
commit 05fb6cd, on the schematic. Every block kept working at every
crossing: the gain after trim stayed between 10.49 and 13.69 dB, Rollett K
stayed at 2.59 or more with abs(Delta) at 0.93 or less, both start-up
benches settled within 0.85 us, and every operating point equalled its
settled transient. The rows below were missed, and each stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Row
     - Missed at
     - Figure and cause
   * - headroom
     - ff_hot_highr, ff_hot_lowr, tt_hot_low
     - 38, 42 and 46 mV against 50 mV at codes 15, 8 and 12. The short
       margin is M1's, while M2 keeps 0.16 to 0.22 V.
   * - flatness
     - ff_hot_highr
     - 1.06 dB, the same top-of-band droop as ss_hot_rc with high
       resistance and capacitance.
   * - range_step
     - ff_hot_lowr, tt_hot_low
     - 7.54 and 7.96 dB against 8 dB. From typical, the high-range gain
       falls by 2.1 and 2.3 dB there and the low-range gain, which the
       feedback branch sets, by 1.0 and 1.7 dB, so the step narrows.
   * - nf
     - ff_hot_highr, ff_hot_lowr, ss_hot_high, tt_hot_low
     - 5.13 to 5.24 dB, as at the locked hot corners (M1's gm falls with
       the constant-gm bias at 85 C).

The rows core_gain, trim_code and trim_inside are budgeted at typical or at
27 C and are open at the locked corners too. At ss_hot with code 15 held,
vcas stays 0.156 V below vdd and the worse cascode margin is 49.9 mV.

3 Figures
=========

The tables below give the figures that each crossing run printed and the
rows it missed.

.. include:: crossings_table.rst
