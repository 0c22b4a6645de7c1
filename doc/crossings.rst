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

The runs of 2026-12-25 were made by ``make crossings`` on the circuits of
commit ab541fe, with the drawn core's extraction (``make extract``) in
place of its schematic and the follower's estimated wire loads in its
schematic. Every block kept working at every crossing: flatness stayed
within 0.95 dB, the range step between 8.20 and 9.90 dB, both S11 at
-8.11 dB or less, Rollett K at 2.02 or more with abs(Delta) at 0.924 or
less, NF at 4.25 dB or less, the follower loss at 2.96 dB or less and the
sink's VDS - VDS,sat at 0.200 V or more where the gain bench finished, and
both start-up benches settled within 0.74 us. The gain after trim stayed
between 10.41 and 12.56 dB at the four crossings where the gain bench
finished. The rows below were missed, and each miss is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Row
     - Missed at
     - Figure and cause
   * - headroom
     - ff_hot_highr, tt_hot_low, ff_hot_lowr
     - -15, -4.6 and 33.8 mV against 50 mV at codes 15, 14 and 10. At
       ff_hot_highr and tt_hot_low the short margin is now M2's (M1 keeps
       24 and 33 mV): with Rf at 415 ohm the trim picks higher codes
       (15 and 14 against 12 and 10 on commit b105a26), M1 draws more
       current through RL, and out_core sits at 0.44 and 0.47 V. At
       ff_hot_lowr the margin is M1's, as before. Not mended: the cascode
       margin at hot misses at the locked corners too, and no lever of the
       release margin moves it (design plan, section 13).
   * - gain bench, every row
     - ss_cold_highr
     - The bench stopped on its own settling check: after the 1.5 us hold
       from code 8 to the picked code 15, core_p still moved 0.59 mV over
       the last 0.1 us against 0.5 mV. A scratch walk of the same two
       states with 6 us holds, on the same deck, shows core_p settling with
       a time constant near 0.35 us, the gate feed (rhigh from vbias)
       against the gate node at -20 C with wcs resistors, to within 20 uV
       of its final level 3 us after the step. A scratch run of the gain bench with 3 us holds, not
       kept, read 13.08 dB after trim, 53.5 mV of cascode margin, 2.86 dB
       of follower loss and 0.185 V on the sink. Not mended: the trim code
       is static, and the locked corners settle within the bench's holds.
   * - nf_typical
     - ff_hot_highr, ff_hot_lowr, tt_hot_low, ss_hot_high
     - 4.02 to 4.25 dB against the 3.5 dB of the typical row. That row
       is judged at tt only; the 4.5 dB of the nf row holds at every
       crossing.

The rows core_gain, trim_code, trim_inside and load_m are budgeted at
typical or at 27 C and 1.2 V, and the crossings print them only because
each run prints every row of its bench. With code 15 held at ss_hot and
ss_hot_rc, vcas stays 151 and 202 mV below vdd, which meets the vcas
reserve; the cascode margin there is -29 and 39 mV, which no row judges at
a held code 15; ss_hot picks code 10, and ss_hot_rc picks 15.

The runs of commit b105a26, before the follower's wire loads and the
release margin, met the gain bench at ss_cold_highr, missed headroom at
ff_hot_highr, ff_hot_lowr and tt_hot_low (27, 33 and 37 mV, all M1's) and
read NF of 4.30 to 4.43 dB at the four hot crossings. The earlier runs on
the schematic of commit 05fb6cd missed flatness at ff_hot_highr (1.06 dB),
the range step at ff_hot_lowr and tt_hot_low (7.54 and 7.96 dB) and nf at
every hot crossing (5.13 to 5.24 dB).

3 Figures
=========

The tables below give the figures that each crossing run printed and the
rows it missed.

.. include:: crossings_table.rst
