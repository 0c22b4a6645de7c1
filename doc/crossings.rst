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
commit b105a26, with the drawn core's extraction (``make extract``) in place
of its schematic. Every block kept working at every crossing: the gain after
trim stayed between 11.22 and 13.50 dB, flatness within 0.97 dB, the range
step between 8.66 and 10.38 dB, both S11 at -8.27 dB or less, Rollett K at
2.21 or more with abs(Delta) at 0.946 or less, NF at 4.43 dB or less, and
both start-up benches settled within 0.74 us. The rows below were missed;
headroom stands in ``signoff/pending``, where its locked corners miss too,
and each miss is listed there.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Row
     - Missed at
     - Figure and cause
   * - headroom
     - ff_hot_highr, ff_hot_lowr, tt_hot_low
     - 27, 33 and 37 mV against 50 mV at codes 12, 6 and 10. The short
       margin is M1's, while M2 keeps 68 to 180 mV. At 85 C and 1.08 V
       out_core sits at 0.51 to 0.63 V against 0.75 V at tt, and the
       cascode's gate and M1's drain follow it down. Not mended: M1's
       margin at hot is the open headroom row of the locked corners as
       well.
   * - nf_typical
     - ff_hot_highr, ff_hot_lowr, ss_hot_high, tt_hot_low
     - 4.30 to 4.43 dB against the 3.5 dB of the typical row. That row
       is judged at tt only; the 4.5 dB of the nf row holds at every
       crossing.

The rows core_gain, trim_code and trim_inside are budgeted at typical or at
27 C and 1.2 V, and the crossings print them only because each run prints
every row of its bench. With code 15 held at ss_hot and ss_hot_rc, vcas
stays 151 and 202 mV below vdd, which meets the vcas reserve; the cascode
margin there is -29 and 39 mV, which no row judges at a held code 15, since
the slow hot corners pick codes 5 and 14.

The earlier runs of these crossings, on the schematic of commit 05fb6cd,
missed flatness at ff_hot_highr (1.06 dB), the range step at ff_hot_lowr
and tt_hot_low (7.54 and 7.96 dB) and nf at every hot crossing (5.13 to
5.24 dB). On the extraction of commit b105a26 those rows are met.

3 Figures
=========

The tables below give the figures that each crossing run printed and the
rows it missed.

.. include:: crossings_table.rst
