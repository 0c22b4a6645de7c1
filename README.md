# tickpulse-lna

tickpulse-lna is a differential low-noise amplifier for the 3.1 to 4.9 GHz impulse-radio UWB receiver of a wearable patch. It takes the antenna signal from a 100 ohm differential input and drives the RF port of the I/Q mixer (200 ohm differential, 150 fF per side) with flat voltage gain, 13 dB by design and 10 to 15 dB by specification. It is built in IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over -20 to 85 C. Gain is the differential voltage across the mixer load over half the source voltage.

Each side is a cascode common-source stage (M1, M2) inside an Rf-Cf resistive shunt-feedback loop, loaded by rsil in series with a lumped inductor. A series gate inductor completes the broadband match. The two sides share no tail source, so the stage keeps its swing at 1.08 V. M1 runs 8.1 to 9.9 mA a side at the held codes, and M2 sits in an isolated p-well with its bulk on its source. A constant-gm bias, whose reference resistor is rsil in series with rppd (about +1100 ppm/K), sets M1's gm, which sets the gain at 4 GHz where the load is reactive, and carries a 4-bit current trim, and vcas comes from a wide-swing reference that copies M2 on an M1 copy held at the target VDS of M1, fed from the trimmed mirror. A low gain range, chosen by one pin, switches AC-coupled load and feedback branches. AC-coupled source followers, re-biased from vdd and each in its own isolated p-well, drive the mixer, and part of each sink is driven from the opposite output so that it cancels the mixer port's conductance in the differential mode. The technique follows Feng Lisong et al., "A 0.18 um CMOS 3-5 GHz broadband flat gain low noise amplifier", Journal of Semiconductors 31(2), 2010, sections 3.1 to 3.3.

The load departs from that technique. With RL of 50 ohm, Lload of 2.4 nH and about 0.43 pF on the core output, the gain bench reads m = L/(R^2 C) of 1.78 at typical from the load branch at 4 GHz, so Lload and the core output form a tank near 4 GHz rather than a shunt-peaked load. The specification's m of 0.30 to 0.55 at typical is a locked row (load_m) that is out of reach at 1.08 V. With the out_core loads of the clean-clone CI run of commit 3b23cec at typical, m = 0.41 gives about 50 ohm at 4 GHz against about 98 ohm for the tank at equal R and C, so the same gain needs R near 150 ohm, 2.5 times the DC drop, which M2's margin at ss_hot_rc cannot give, or about twice M1's current, which breaks the 32 mA limit at typical (design plan, section 13). Three designed attempts are recorded in `doc/attempts/`, each in its own file: RL of 58 ohm with Lload of 0.9 nH and RL near 100 ohm at 2.5 nH, both on the schematic, and m = 0.32 on the drawn core's extraction, which missed the gain after trim, flatness, NF, the range step and the supply current at corners where the tank meets them (design failure notes, sections 5.2 and 8.3). The tank stays.

The datasheet, with the electrical characteristics at every corner, the curves, the behavioural model and the open items, is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

The diagram shows one side of the signal path and the shared parts.

```
 rfin_p -- pad, ESD -- Lg -- C1 --+-- M1/M2 cascode --+-- core_p -- Ccpl --+-- follower -- out_p --> mixer
                                  |                   |                    |        |
                                  +--- Rf -- Cf ------+  RL -- Lload -- vdd |  sink on vsfn, boost
                                  +- C - Rf_lo - S - C+  RL_lo - C - S -vss |  share driven from out_n
                               rhigh from vbias        (S: NMOS switch, channel at vss through rhigh)
 lna_bias: beta multiplier (rsil), start-up, 4-bit trim DAC, replica, wide-swing vcas reference
           --> vbias, vcas, vsfn
 range_lo --> buffer in lna_core --> gates of the range switches
```

## 2 Pins

The pins of `lna_top` are listed below.

| Pin | Direction | Function |
|---|---|---|
| rfin_p, rfin_n | input | RF input pads, 100 ohm differential, 0 V DC |
| out_p, out_n | output | To the mixer RF port, DC-coupled, common mode 0.35 to 0.65 V over the corners |
| range_lo | input | CMOS level, 1 selects the low gain range |
| trim3..trim0 | input | Static binary current-trim code, trim3 the MSB |
| vdd, vss | supply | 1.08 to 1.32 V, one ground |

## 3 Results

The figures below come from the sign-off run `signoff run signoff/tickpulse.toml` of 2026-12-25 on commit 2ea5d83, in CI on a clean clone (spec section). Every row is taken on the project's own extraction of the drawn core (`make extract`), with the bias and the follower, which the specification leaves undrawn, on their schematics; signoff therefore labels the rows "schematic". Figures are at the trimmed code unless the row says otherwise, and each column is one locked corner: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, low resistance, high capacitance), ss_hot_rc (1.08 V, 85 C, high resistance and capacitance), ss_cold (1.08 V, -20 C, low resistance, high capacitance) and ff_cold (1.32 V, -20 C, low resistance and capacitance). A margin is the distance to the limit at the worst corner. Four rows of the project's own budgets and one row of the specification, the load's m, which is out of reach with three recorded attempts, are open, each in `signoff/pending` with its figure and its reason (design failure notes, sections 8 and 9). The same list holds the design plan's 30 mA supply budget at tt, missed by 0.14 mA, and the crossings' misses.

| Row | Limit | tt | ss_hot | ss_hot_rc | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Gain at 4 GHz, after trim (dB) | 10 to 15 | 13.16 | 11.44 | 10.61 | 13.45 | 14.23 | met, 0.61 dB margin |
| Gain at 4 GHz, mid code 8 (dB) | printed | 12.29 | 11.22 | 9.76 | 13.19 | 13.97 | |
| Trim code picked at 27 C, 1.2 V | 4 to 9 at tt (own row) | 14 | 10 | 15 | 10 | 10 | open at tt |
| Gain after trim, 30 mismatch samples at tt (dB) | 10 to 15 | 12.89 to 13.24 | | | | | met, 1.76 dB margin |
| Flatness, 3.1 to 4.9 GHz (+/- dB) | at most 1.0 | 0.37 | 0.34 | 0.85 | 0.70 | 0.89 | met, 0.11 dB margin |
| Low-range step at 4 GHz (dB) | 8 to 12 | 9.38 | 9.30 | 8.81 | 10.01 | 9.06 | met, 0.81 dB margin |
| S11, high range (dB) | at most -6 | -10.85 | -11.83 | -9.68 | -11.45 | -9.54 | met, 3.54 dB margin |
| S11, low range (dB) | at most -6 | -8.08 | -8.60 | -9.68 | -7.50 | -7.48 | met, 1.48 dB margin |
| NF at 4 GHz (dB) | at most 4.5 (3.5 at tt, stretch) | 3.27 | 4.22 | 4.24 | 2.92 | 2.80 | met, 0.26 dB margin; stretch met at tt, 0.23 dB margin |
| Supply current at tt (mA) | at most 32 | 30.14 | | | | | met, 1.86 mA margin |
| Load m = L/(R^2 C) at tt | 0.30 to 0.55 | 1.78 | | | | | open, out of reach (three attempt records) |
| Rollett K, worse of both modes, high / low range | above 1 | 1.91 / 2.25 | 2.71 / 3.22 | 2.37 / 2.92 | 2.59 / 2.92 | 1.67 / 1.96 | met, 0.67 margin |
| \|Delta\|, worse of both modes, high / low range | below 1 | 0.911 / 0.911 | 0.916 / 0.916 | 0.925 / 0.925 | 0.913 / 0.913 | 0.896 / 0.896 | met, 0.075 margin |
| Bias settled after a 1 us / 100 us ramp (us) | at most 1 | 0.158 / 0.049 | 0.222 / 0.047 | 0.326 / 0.049 | 0.242 / 0.047 | 0.105 / 0.047 | met, 0.67 us margin |
| Whole circuit settled after a 1 us / 100 us ramp (us) | at most 1 (own row) | 0.631 / 0.009 | 0.473 / 0.009 | 0.846 / 0.009 | 0.213 / 0.009 | 0.412 / 0.009 | met, 0.15 us margin |
| Pulse-train gain, whole circuit from a ramped supply (dB) | 10 to 15 at tt | 13.06 | | | | | met, 1.94 dB margin |
| Pulses lost or inverted over both ranges | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Worse cascode margin VDS - VDS,sat at the held code (V) | at least 0.05 (own row) | 0.052 | 0.048 | 0.039 | 0.056 | 0.057 | open at ss_hot, ss_hot_rc |
| vcas below vdd at code 15 (V) | at least 0.15 (own row) | | 0.151 | 0.202 | | | met, 1.5 mV margin |
| Follower loss at 4 GHz (dB) | at most 3.5 (own row) | 2.47 | 2.82 | 3.32 | 2.35 | 1.86 | met, 0.18 dB margin |
| Core gain, M1 gate to out_core, code 8 (dB) | at least 14.5 at tt (own row) | 14.05 | 13.35 | 11.09 | 15.87 | 16.94 | open at tt |
| Target (13.2 dB) inside the trim span at 27 C, 1.2 V (dB) | at least 1 (own row) | 0.06 | 0.47 | -0.45 | 0.47 | 0.40 | open at every corner |
| Largest / least trim step at 27 C, 1.2 V (dB) | at most 0.5 / above 0 (own rows) | 0.34 / 0.10 | 0.31 / 0.07 | 0.37 / 0.13 | 0.31 / 0.07 | 0.29 / 0.05 | met, 0.13 / 0.05 dB margin |
| M1 current at the held code (mA) | printed | 9.51 | 8.89 | 8.08 | 8.61 | 9.85 | |
| Core output DC at the held code (V) | printed | 0.663 | 0.568 | 0.487 | 0.706 | 0.891 | |
| Follower output common mode (V) | printed | 0.533 | 0.376 | 0.414 | 0.345 | 0.654 | |
| Model against transistors, gain at 4 GHz, worse range (dB) | at most 0.5 | 0.011 | 0.019 | 0.019 | 0.014 | 0.008 | met, 0.48 dB margin |
| Model gain at 4 GHz, high range (dB) | 10 to 15 (own row) | 13.17 | 11.45 | 10.63 | 13.46 | 14.23 | met, 0.63 dB margin |
| Model NF at 4 GHz, high range (dB) | printed | 3.27 | 4.22 | 4.24 | 2.92 | 2.80 | |
| Input P1dB at 4 GHz, high / low range, model (dBm) | at least -16 / -8 (stretch) | -10.9 / -3.4 | -12.5 / -4.5 | -13.7 / -5.9 | -12.1 / -4.3 | -9.3 / -2.3 | met, 2.29 / 2.07 dB margin |
| Core tilt, 4.9 over 3.1 GHz, lna_core alone (dB) | at least -3.5 (own row) | -0.69 | | -1.77 | | 0.38 | met, 1.73 dB margin |
| LU.b violations, drawn core (own measurement) | 0 | 0 | | | | | met |
| Wide-metal spacing violations, drawn core (own measurement) | 0 | 0 | | | | | met |

The core tilt comes from `signoff run signoff/lna_core.toml` in the same CI run, on the same extraction. The wiring that Magic finds on the drawn core, printed by `make extract` on the same commit, is below; the design plan's budgets (sections 7 and 11) are at most 90 fF on each core output and 180 fF on each cascode node.

| Net | outp, outn | drainp, drainn | gatep, gaten | all nets |
|---|---|---|---|---|
| Wiring capacitance (fF) | 76.7, 76.7 | 170.8, 170.4 | 98.8, 98.7 | 934.9 |

The curves below were drawn by `make plots` (`tools/plots.py` over `signoff sim` runs of the flatness, s11, noise, gain and model benches at every corner, on commit ab541fe and the extraction; the CI run's commit adds only the benches' 1 Tohm node shunts, which left every printed figure unchanged). The datasheet holds the rest of them. The shaded band is 3.1 to 4.9 GHz.

![Gain after trim over frequency in both ranges at each corner](doc/gain.png)

![Differential S11 in both ranges at each corner](doc/s11.png)

The drawn core (below, `make picture`) is 307.4 x 143.2 um, drawn by explicit placement and straps. It is clean in the kit's KLayout DRC, and its own extraction passes signoff's pex (the drc and pex items of `signoff run signoff/lna_core.toml` in the same CI run). signoff's LVS cannot read the isolated wells, so the lvs item stays open; the netgen match that `make extract` runs, the well check, a resistor body check and a device size check stand in. The crossings beyond the lock are recorded in `doc/crossings.rst`, rerun on the extraction of commit ab541fe, whose circuits and drawn core are those of the CI run. The rows still open and the items that the sign-off command cannot serve stand in `signoff/pending`, which CI prints.

![Drawn gain core lna_core](doc/lna_core_layout.png)

## 4 Use

The project needs these tools on the machine: `signoff`, the sign-off command that judges every row of the specification; ngspice 45 with its shared library `libngspice`; the IHP SG13G2 kit under `$PDK_ROOT`; KLayout with the kit's PCells; Magic, which `signoff extract` runs for the project's own extraction of the drawn core; and Python 3 with `venv`. The Python packages, gdstk and the klayout module among them, are pinned in requirements.txt. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

The main job, the whole LNA from a ramped supply with its BPSK pulse train at typical:

    make typical

The tests, which CI runs (pytest on the measurement code and the extraction script, then the drawn core and its extraction, then `signoff run` whole on each configuration in signoff/):

    make check

Every small-signal figure is taken at an operating point that its bench compares with the state reached from a ramped supply (within 5 mV and 1%). After one 1 us ramp the bench walks every state that it reads, 3 us on the first and 1.5 us on each later one, and samples each state's last 0.1 us, over which it must drift by less than 0.5 mV and 0.1%. Each op starts from nodesets near the running state, with 1 Tohm from each node to ground, and an op that fails or lands on the dead bias state is run again with gmin a decade either way, which stays set for the analysis that follows it.

`.ci/run` on a clean clone of commit 2ea5d83, with an empty HOME on this 8-core machine, took 10 min 48 s of wall time and 52.4 min of CPU time (51 min 23 s user, 1 min 0 s system) and ended SIGNOFF OPEN on both configurations, with the figures of section 3.

Other targets are `make gmid` (the gm/ID table), `make corners` (every bench at typical), `make plots` (the datasheet curves, which are generated files), `make datasheet-table` (the datasheet's electrical table from the last full sign-off run), `make layout` (the drawn core into build/layout/), `make extract` (its extraction, below), `make picture` (its picture in doc/) and `make crossings` (every bench at the corners beyond the lock, outside CI, and the crossings table). `make power-sweep` drives the whole amplifier on transistors with a 4 GHz tone at each input power in both ranges at typical and records the points and P1dB in `doc/power_sweep.csv`, and `make touchstone` writes the mixed-mode S-parameters of both ranges at typical as Touchstone 2.0 files into build/touchstone/. `make tran-wave` writes the pulse-train waveform of the tran bench (build/tran_wave/spec/tran_wave/CORNER/tran_wave.csv, at typical unless WAVE_CORNER names another corner), which CI never writes. All three run from `records/tickpulse.toml`, outside CI. `make extract` writes the project's own extraction of the drawn core, build/layout/lna_core.extracted.spice, which both configurations name as the core's `extracted` netlist because signoff's pex cannot extract the isolbox. It runs `signoff extract` (Magic, with a netgen match that must report "Circuits match uniquely") on a generated copy of the schematic without its isolbox lines, folds identical parallel fingers into instances with m, keeps Magic's capacitors as written, reads each isolation well's drawn size and nets from Magic's extraction of the same GDS and adds its isolbox line, compares each resistor's body net and every device's size with the schematic, and prints the wiring on the core's outputs, cascode nodes and gates. After folding, each group of parallel transistors on the same nets must agree with the schematic in total width and length within 1% and in gate count exactly, and each resistor and capacitor in w, l and count within 1%; dummy fingers, with every terminal on one net, are left out as in the match. It fails on a missing, extra, floating or resized well, a ring on another net, a device of another size, a device on one side only or a netlist it cannot read.

## 5 Contents

The files are laid out as below.

| Path | Contents |
|---|---|
| cells/ | lna_core, lna_bias and lna_follower, one hand-written subcircuit a file, and lna_top with the off-core parts |
| benches/ | ngspice testbenches, the fixture (bias tees, bond wires, mixer port), the whole LNA's op start (node shunts and nodesets), the bench driver and the model's block runs |
| tickpulse/ | behavioural model, trim picker, flatness, S11 and stability readers, Touchstone writer, pulse correlator, tone and settling readers, ngspice session |
| tests/ | pytest tests of the measurement code and the extraction script, and the planted faults |
| layout/ | the layout script of lna_core (gdstk with the kit's PCells), its picture renderer, the extraction script with its configuration, and the LU.b and wide-metal spacing measurement |
| tables/, tools/ | the gm/ID table and its generator, the plot and crossings-table writers |
| signoff/ | the sign-off configurations (the amplifier on transistors, and the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the corners beyond the lock, run outside CI |
| records/ | the configuration of the power sweep and the Touchstone views, run outside CI |
| doc/ | the datasheet with its curves and power sweep record, the design review record, the design failure notes and the crossings record |
