===================================
tickpulse-lna design review record
===================================

1 Review of the plan
====================

The plan was reviewed before circuit work by reviewers who had only the
specification, the plan and the locked rows. Each finding below was worked
as a concrete failing case, the plan was fixed, and no limit was eased. The
table gives each finding with its severity, the fix and the run or test that
covers it. A run named here is a bench of ``signoff/tickpulse.toml``, run at
every corner of the lock unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 12 40 30 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The NMOS switch across Rf has its channel at the M1 gate bias, so at
       ss_cold and 1.08 V it stays off, the range step falls to 5 to 7 dB and
       low-range S11 to about -6 dB.
     - The Rf_lo branch is AC-coupled by cap_cmim on both sides, and the
       switch channel is held at vss through rhigh, so its Vgs is vdd.
     - range_step and s11_low at every corner
   * - 2
     - serious
     - A PMOS load switch with a tenth of RL_lo as on-resistance puts 0.6 to
       0.8 pF on the core output. High-range gain drops about 2 dB and S11
       reaches -5.7 dB.
     - RL_lo is switched by an NMOS at the vss end of an AC-coupled branch,
       whose off state counts in the out_core capacitance.
     - gain_trimmed, flatness and s11_high at every corner
   * - 3
     - serious
     - With RL_lo DC-coupled to vdd, a range change moves the core output by
       about 0.33 V, the step reaches the follower gates, and pulses are lost
       after the return to the high range.
     - The range branches carry no DC, so a range change moves no DC level.
     - tran (function_corners), which switches to the low range after 8
       pulses and back after 16
   * - 4
     - serious
     - The bias holds gm x RL, so the drop across RL grows as 1/(mobility x
       R) and is largest at slow, hot, low resistance and a high code, where
       the core output fell to 0.32 to 0.45 V.
     - The slow corners take res bcs and cap wcs. The headroom is budgeted
       at 85 C with the highest slow code, with a PMOS bleed from vdd into
       each core output.
     - core_dc_v printed by the gain bench at every corner
   * - 5
     - serious
     - A follower re-biased to the core level plus its Vgs lies above vdd,
       so the output common mode fell to 0.28 V at ss_cold.
     - The follower gates are re-biased from vdd through rhigh, and the
       output common mode is vdd less about 0.7 V.
     - follower_cm_v printed by the gain bench, function_corners and
       gain_trimmed at ss_cold
   * - 6
     - minor
     - Equal binary legs make the first trim step the largest, 0.27 to
       0.32 dB against a 0.25 dB budget.
     - The step budget is 0.35 dB and the span is 1.5 times the untrimmed
       spread.
     - gain bench (code, untrimmed_db, search_low_db, search_high_db);
       supply_current
   * - 7
     - partly shown
     - Kind models runs no DRC, LVS or extraction.
     - A configuration of kind analog for the drawn core carries drc, lvs
       and pex.
     - ``signoff/lna_core.toml``: drc and pex pass on the project's own
       extraction (``make extract``); lvs stays open because signoff
       cannot read the isolbox, and the match that ``signoff extract``
       runs with the well check stands in
   * - 8
     - minor
     - A 5 ps maximum step over the whole transient gives 460,000 points,
       and a PWL carrier adds a breakpoint at every sample.
     - No global maximum step, a carrier with no breakpoints, and the point
       count printed.
     - tran prints points
   * - 9
     - minor
     - rsil moves by +3100 ppm/K, so m of the shunt-peaked load spans 0.22
       to 0.76 over the crossings, where peaking threatens flatness and K.
     - The locked corners keep m near 0.41, and flatness and K are read at
       the crossings.
     - flatness and the stability rows at every corner

2 Second review of the plan
===========================

A second reading of the plan and the specification gave two more cases,
each then run on the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - With no tail source the common-mode gain equals the differential
       gain, and in the differential two-port vdd and vcas are virtual
       grounds, so the supply bond wire and its decoupling drop out of K.
       The Rf-Cf loop could ring in common mode while every stability row
       passes.
     - The stability bench forms the common-mode two-port from the same
       four-port run, with bond wires on vdd and vss and the decoupling in
       place, and each row takes the worse of the two modes. Part of the
       supply decoupling is damped by a series rsil.
     - k_high, delta_high, k_low and delta_low, which print both modes
   * - 2
     - The start-up bench of the bias alone leaves out the capacitors that
       the bias charges in the core and follower (rhigh gate feeds, C1, Cf,
       vcas decoupling, follower re-bias), so it can report a settle time
       far shorter than that of the amplifier.
     - A second start-up bench runs the whole circuit from the same ramps
       and takes the slowest of the bias, the core load currents and the
       follower common mode. The tran bench sends its first pulse 1 us
       after the ramp ends.
     - startup_loaded, a row of the project's own configuration

3 Review after the first cut
============================

The first cut was read as netlists and run at corners beyond the lock on the
schematic, and the revised plan was then reviewed against the specification
and the lock by hand calculation. Findings 10 to 13 were measured on the
first cut, findings 14, 15 and 17 to 20 came from the review, and finding 16
from both. The table gives each finding with the fix and the run or test
that covers it. A run named here is a bench of ``signoff/tickpulse.toml``
at the five locked corners unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 12 40 30 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 10
     - serious
     - The highest gain over all 16 codes at 27 C and 1.2 V was 11.6 dB at
       tt and 11.0 dB at ss and ff, so the picker sat at the ceiling. The
       core gave 12.4 dB with M1 at gm/ID 7.0.
     - M1 toward moderate inversion, with the core gain budgeted at
       14.5 dB at 4 GHz and code 8.
     - core_gain row (open at 13.2 dB), gain_trimmed and the search
       figures of the gain bench
   * - 11
     - serious
     - At 1.08 V and 85 C the held code gave 7.8 to 9.0 dB at every
       process. vcas sat 0.16 V below vdd, so M2 left saturation.
     - A wide-swing vcas reference that tracks VGS2 + VDS1, and both
       cascode margins held at 50 mV or more.
     - headroom and vcas_reserve rows (gain and gain_code15 benches); the
       crossings runs
   * - 12
     - serious
     - At ff, 1.08 V, 85 C and low resistance, op put out_core at 0.25 V
       against 0.52 V from a ramp, and the gain bench read 0.9 dB.
     - Every small-signal bench compares its op with a transient from the
       ramped supply and fails beyond 5 mV or 1%.
     - settled_*_mv and settled_*_ratio printed by gain, flatness, range,
       s11, noise and stability; tests/test_bias.py
   * - 13
     - serious
     - The follower lost 5.1 dB against a 2.7 dB budget, with an 840 um
       sink whose drain junction loaded the output.
     - The sink runs at a VDS,sat near 0.2 V, with a 3.5 dB loss budget.
     - follower_loss row
   * - 14
     - serious
     - The legs add to a base, so code 8 sits above the middle of the span
       in dB, and 13 dB could not lie 1 dB inside both ends.
     - First step at most 0.5 dB, 13 dB at least 1 dB inside both ends at
       every process, the code that tt picks between 4 and 9.
     - trim_code, trim_inside, trim_step and trim_rising rows (the first
       two open)
   * - 15
     - serious
     - A wider M2, the bleed and a larger follower take out_core to 0.68
       to 0.75 pF and cost 0.7 to 1.1 dB.
     - out_core at most 0.65 pF, with M2 drawn with shared drains and a
       short bleed.
     - flatness at ss_hot_rc (open); core_tilt of ``signoff/lna_core.toml``
       on the extraction, open because signoff cannot extract the isolbox.
       A scratch AC probe of the core output, not kept, read 0.617 pF at
       tt and code 8 on the revised core
   * - 16
     - serious
     - With gm x RL held, the resistor corner sets the load pole and m. At
       ss, 1.08 V, 85 C with high R and C the first cut gave 1.87 dB of
       ripple and 7.8 dB of gain, and ff_cold with low R and C gave K 1.65.
     - The corners ss_hot_rc (high R and C) and ff_cold (low R and C) were
       added to the lock.
     - every row at the five corners
   * - 17
     - minor
     - Switch on-resistance moves 2.8 times over the corners, so a switch
       at a third of its branch moves the range step by about 1.5 dB.
     - Each switch at most a fifth of its branch at ss_hot, with the step
       mainly in the feedback branch.
     - range_step at the five corners
   * - 18
     - minor
     - Extraction is capacitance only, so route resistance in M1's source
       would go unseen.
     - The layout script prints the M1 source, out_core and supply route
       resistances, each under 0.1 ohm.
     - printed by ``layout/lna_core.py`` (0.035 to 0.050 ohm)
   * - 19
     - minor
     - An M1 unit moved off the centroid changes no row, so it cannot serve
       as the layout fault.
     - The layout fault leaves out the only substrate tie strip within
       20 um of some N+.
     - the layout fault on latchup_rule
   * - 20
     - minor
     - rsil rises 18% by 85 C, so holding gm x R lowers gm by about 15%
       and moves the current only a few percent.
     - The temperature law in the plan was corrected, and gm x RL is
       printed.
     - gain bench (gm_rl)

4 Review after the drawn core
=============================

The revised circuit and its first drawn core were read as netlists and
layout and run beyond CI, once on the schematic and once on an extraction of
the drawn core made through signoff's ``extracted`` route. Findings 21 to 29
were measured there, and findings 30 to 34 came from a review of the revised
plan by hand calculation. The table gives each finding with its fix and the
run or test that covers it. A finding whose fix is a change of the circuit
is still open, because the drawn core was first brought onto the extraction
with no circuit size changed beyond what the layout needed.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 21
     - serious
     - Three of the four items listed as faults of signoff were not. pex
       names its own route for the isolbox (the project's netlist under
       ``extracted``), which passes, the models configuration takes the
       same key, and the core's own row went unmeasured only because the
       analog configuration listed the undrawn blocks with no layout.
     - ``layout/extract.py`` writes the project's own extraction, named as
       ``extracted`` in both configurations. The analog configuration lists
       lna_core alone, and its bench includes the other two schematics.
     - pex and spec of ``signoff/lna_core.toml``, every row of
       ``signoff/tickpulse.toml``
   * - 22
     - serious
     - Magic put 134 fF of wiring on each core output and 213 fF on each
       cascode node, against 30 fF and nothing estimated. On that
       extraction the tt picker ran out of code (12.55 dB at code 15).
     - The core is drawn again with explicit straps to at most 90 fF and
       180 fF. The gain reserve is open (the trim rows in the pending
       list).
     - wiring printed by ``make extract``, gain bench search on the
       extraction
   * - 23
     - serious
     - On the extraction at ss_hot_rc, ``op`` stopped with "timestep too
       small" in the input ESD diode, so the gain, flatness and noise
       benches failed there.
     - Newton from zero needed more than ngspice's 100 iterations there,
       every fallback gave up, and the transient op ran the diode to NaN.
       200, 400 and 1000 iterations converged on that extraction (vbias
       0.621 V, core_p 0.957 V at code 3); ``itl1=400`` in both
       configurations. The operating-point check is unchanged.
     - gain, flatness and noise at ss_hot_rc on the extraction
   * - 24
     - serious
     - The core gain over temperature follows the Q of the tank formed by
       Lload and out_core (m about 1.2), not gm x RL (12.13 and 15.88 dB
       at ss and 1.08 V, 85 and -20 C, with gm x RL 4.43 and 4.32).
     - Open. A designed load at m near 0.41 is to be compared with the
       tank on the extraction (shunt_peaking in the pending list).
     - none yet
   * - 25
     - serious
     - Margins on the schematic were nearly nil (0.10 dB of gain, 0.09 dB
       of range step, 2.7 mV of cascode headroom).
     - Open. The README gives each row's margin on the extraction.
     - README results table
   * - 26
     - minor
     - The layout script carried a general maze router, whose routes crossed
       half the core's width.
     - Explicit placement and straps, no router.
     - ``layout/lna_core.py``, wiring printed by ``make extract``
   * - 27
     - serious
     - Each isolation well puts about 0.55 pF of junction on its cascode
       node. M2 in the substrate would need about 50 mV more VGS, which the
       vcas reserve lacks.
     - The wells stay, drawn to enclose only M2's active, gate and tap
       (7.91 x 59.68 um against 17.25 x 60.5 um), and the trade is
       recorded.
     - ``ycas_well`` row of the gain bench's cascode-node table
   * - 28
     - serious
     - Magic writes every finger as a device (596 against 14), and the
       unfolded extraction took the gain bench from 80 s to 7 minutes.
     - Identical parallel fingers are folded into one instance with m. The
       kit scales each mismatch draw with m x w x l.
     - ``tests/test_extract.py`` (folded against unfolded in an AC run),
       CI time in the README
   * - 29
     - serious
     - One device with the summed width and ng is not its fingers: the kit
       divides the outer fringe by ng (115 fF against 75 fF of gate-drain
       capacitance on M1 at tt).
     - The extraction keeps the drawn fingers, and every multi-finger
       device in cells/ is one drawn finger with m.
     - gain bench on the schematic and on the extraction
   * - 30
     - serious
     - The first NF budget left the follower 15% of the output noise at
       ss_hot, which gives 4.5 to 4.8 dB.
     - Every contributor gets a line of the noise split.
     - ``noise_*_pct`` figures of the noise bench
   * - 31
     - serious
     - out_core cannot be 0.55 pF with M2 at 440 um. M2's drain strips
       alone give 70 to 90 fF of Magic wiring.
     - Wiring budgets of 90 and 180 fF, and out_core counted branch by
       branch at 4 GHz.
     - wiring printed by ``make extract``, ``yout_*`` rows and
       ``out_core_pf`` of the gain bench
   * - 32
     - serious
     - A load at m near 0.41 sits near omega^2 L C = 1/2 at 4 GHz, where its
       gain follows gm / (omega C), about 2.8 dB of drift over temperature.
     - Open, with finding 24.
     - none yet
   * - 33
     - serious
     - Taking the isolbox nets from the schematic would pass a ring
       strapped to out_core, and a slip that dropped 440 fF of wiring would
       still leave more than half of Magic's capacitance.
     - The nets of each well and ring are read from Magic's extraction of
       the same GDS, and Magic's capacitors are kept as written.
     - ``tests/test_extract.py``: ring on out_core, smaller, missing and
       extra wells, a dropped capacitor
   * - 34
     - serious
     - With RL_lo in rsil the range step follows 1/(omega C R_lo), 8.3 to
       11.4 dB over ss_hot_rc and ff_cold by hand.
     - RL_lo is rppd, 140 ohm.
     - range_step at the five corners

5 Review on the extraction in CI
================================

The compact drawn core and its own extraction (commit 2e5fb3c) were run as
CI runs them, and the gain bench's split, the extraction script's match and
the time of each bench were read. Findings 35 to 38 were measured there, and
findings 39 to 43 came from a review of the work that followed, by hand
calculation against the budgets. The figures in the fixes of findings 39 to
42 are from ``signoff sim`` runs of commit b105a26 on the extraction at the
five corners (design failure notes, section 8.2).

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 35
     - serious
     - About 1.8 dB was lost between M1's current and out_core at
       ss_hot_rc, and no budget named the branch.
     - The gain bench prints the admittance at out_core and at the cascode
       node branch by branch, and the share of M1's current reaching
       out_core.
     - ``yout_*``, ``ycas_*`` and ``cascode_share_db`` of the gain bench,
       ``tests/test_admittance.py``
   * - 36
     - serious
     - The LVS stand-in compared topology only, so a missing finger or a
       resized Rf passed.
     - ``make extract`` compares each folded group's width, length and
       gate count and each passive's w and l within 1%.
     - ``tests/test_extract.py``: a finger of M1 removed, a longer Rf
   * - 37
     - serious
     - CI took 116 CPU-minutes, mostly in the operating-point check of
       every code.
     - One supply ramp walks every state, with a settling test of its own.
     - CI time in the README
   * - 38
     - minor
     - The trim, picked for 13 dB at 27 C, did not centre the spread over
       supply and temperature.
     - The picker aims at 13.2 dB.
     - gain_trimmed at the five corners
   * - 39
     - serious
     - At tt the gain per milliamp was too low to reach 14 dB at code 15
       within 32 mA.
     - The bleed is removed, RL is 50 ohm and Rf 500 ohm. Code 15 gives
       13.4 to 14.5 dB at 27 C, and tt draws 28 mA at its code.
     - gain bench search at the five corners, supply_current
   * - 40
     - serious
     - ss_hot and ss_cold hold one code, and no code met ss_hot's gain and
       ss_cold's headroom.
     - Both are judged at their one code. ss_cold now has 54 mV; the hot
       corners still miss the 50 mV cascode margin, at 48 and 44 mV.
     - headroom at the five corners
   * - 41
     - serious
     - The gain moved 4.24 dB from ss_hot_rc to ff_cold about 27 C and
       1.2 V.
     - The bias's reference resistor is rsil with rppd in series (+1100
       ppm/K), and the drift is 3.36 dB.
     - gain_trimmed at the five corners
   * - 42
     - serious
     - The source carried 29% of the output noise at ss_hot_rc.
     - The noise split is printed at every corner. The bleed is gone and
       the wells are smaller, so M2's share falls.
     - ``noise_*_pct`` of the noise bench, nf
   * - 43
     - serious
     - A walk that kept 3 us per code would still cost about 95
       CPU-minutes.
     - 1.5 us per later state, with a settling test over its last 0.1 us;
       0.5 us left 7 mV unsettled.
     - ``tests/test_bias.py``, CI time in the README

6 Review of the release margin and the drawn bias and followers
===============================================================

Commit 3b23cec was run as CI runs it, on a clean clone with an empty HOME,
in 8 min 29 s and 38 CPU-minutes on 8 cores. It ended SIGNOFF OPEN with one
row of the specification missed, NF at ss_hot (4.56 dB against 4.5 dB). The
plan's next step, which works NF at ss_hot before the bias and the
followers are drawn, was then reviewed against that run's own folders.
The figures below come from single runs of that run's own decks, changed
only in the follower sink's multiplier or by added capacitors.
Findings 44 to 46 are serious and 47 and 48 minor. The outcome of each fix
is given after the table.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 44
     - serious
     - At ss_hot and code 5, 1.25 to 2 times the follower's current only
       took its share of the output noise from 15.7% to 14.5% and NF to
       4.487 dB, while the sink's VDS - VDS,sat fell from 133 to -12 mV.
       The 33 ohm stopper and the 1.2 kohm re-bias resistor, which do not
       scale with current, hold 4.7 of the 15.7 points, and the sink with
       its boost has more gm (51.9 mS) than the follower (38.0 mS).
     - The noise bench splits the follower's share into the device, its
       stopper, its re-bias resistor, the sink and the boost, and the gain
       bench prints the sink's VDS - VDS,sat. These are worked before the
       follower's current, and any slope of that current keeps 50 mV on
       the sink at ss_hot.
     - ``noise_follower_device_pct``, ``noise_follower_stopper_pct``,
       ``noise_follower_rebias_pct``, ``noise_follower_sink_pct`` and
       ``noise_follower_boost_pct`` of the noise bench; ``sink_margin_v``
       of the gain bench at ss_hot; nf at the five corners
   * - 45
     - serious
     - More M1 current at the hot corners buys no NF. At ss_hot_rc, code 15
       instead of 14 adds 4% of M1's current, takes M2's margin from 65.8
       to 38.9 mV and lowers the gain by 0.02 dB. The 2.4% that 50 mV
       allows is worth about 0.01 dB at ss_hot.
     - The follower's own contributors are worked first, then Rf with S11
       and flatness checked beside it. M1's margin at the hot corners stays
       in the pending list with its analysis.
     - nf at the five corners; headroom
   * - 46
     - serious
     - The follower's schematic had no wire load. At ss_hot_rc and code 14,
       20 fF more on each follower gate took flatness from 0.982 to
       1.064 dB and the follower loss from 3.61 to 3.82 dB. About 5 fF
       breaks the row, while the drawn core's wiring per gate finger,
       scaled to the follower's 56 fingers, comes to about 45 fF.
     - lna_follower's schematic carries estimated gate and output wire
       loads, scaled per finger from the drawn core, and every lever is
       sized with them in place.
     - flatness and follower_loss at the five corners
   * - 47
     - minor
     - Flatness of 0.9 dB at ff_cold needs about 0.65 times the follower's
       current, and at the cold ss crossing with wcs passives that gives
       4.31 dB of follower loss.
     - A cold slope of the follower's current, if one is made, is judged
       at the cold crossings as well as at the locked corners.
     - follower_loss at the cold crossings (crossings record)
   * - 48
     - minor
     - A slope of the follower's current that pivots at 27 C leaves the
       trim rows as they are, code 10 at tt and 0.16 dB inside the span at
       ss_hot_rc.
     - No lever is aimed at them. trim_code and trim_inside stay in the
       pending list with their analysis.
     - trim_code and trim_inside

The same review checked the shunt-peaked load against the run's out_core
loads at tt. A load at m = 0.41 gives 50.5 ohm at 4 GHz where the tank
gives 97.8 ohm, and the peaked load needs R near 150 ohm to match it. The
load's m is therefore a locked row at tt, marked out of reach with the
three attempt records of the load, and the tank stays. It is covered by the
load_m row.

The outcomes below come from ``signoff sim`` runs of the gain, flatness,
noise and current benches at the five locked corners on commit ab541fe,
with the drawn core's extraction and the follower's wire loads
(design failure notes, section 9), and from ``make crossings`` on the same
commit (crossings record, section 2).

- 44: the split was worked first. The stopper (33 to 15 ohm) and the
  denser sink and boost took the follower's share at ss_hot from 16.0%, with
  the wire loads in place, to
  12.4% (device 4.8%, sink 3.7%, stopper 1.9%, boost 1.5%, re-bias 0.6%).
  NF at ss_hot is 4.22 dB, and the sink keeps 0.133 V of VDS - VDS,sat
  there (0.130 V at ss_cold, the least of the five corners).
- 45: no lever went to M1's current. NF is at most 4.24 dB (ss_hot_rc) at
  the five corners, and M1's margin stays in the pending list: 48 mV at
  ss_hot and 39 mV at ss_hot_rc, where the trim now picks code 15.
- 46: with the wire loads in place flatness at ss_hot_rc first read
  1.362 dB. After the three attempts of the design failure notes,
  section 9.2, it reads 0.853 dB there and 0.889 dB at ff_cold, the
  highest of the five, and the follower loss is at most 3.32 dB.
- 47: the slope of the follower's current in temperature (attempt 2) left
  flatness at ff_cold at 1.004 dB and was not kept. The cold crossings
  read a follower loss of at most 2.96 dB where the gain bench finished;
  at ss_cold_highr the gain bench stopped on its settling check, which is
  listed in the pending list.
- 48: no lever was aimed at the trim rows. With Rf at 415 ohm tt picks
  code 14 and the target lies 0.06 dB inside the span at tt and 0.45 dB
  beyond it at ss_hot_rc; both stay in the pending list.
