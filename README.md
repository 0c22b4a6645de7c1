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

The figures below come from the sign-off run `signoff run signoff/tickpulse.toml` of 2026-12-24 on commit 731b74f, in CI on a clean clone (spec section). Every row is taken on the project's own extraction of the drawn core (`make extract`), with the bias and the follower, which the specification leaves undrawn, on their schematics; signoff therefore labels the rows "schematic". Figures are at the trimmed code unless the row says otherwise, and each column is one locked corner: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, low resistance, high capacitance), ss_hot_rc (1.08 V, 85 C, high resistance and capacitance), ss_cold (1.08 V, -20 C, low resistance, high capacitance) and ff_cold (1.32 V, -20 C, low resistance and capacitance). A margin is the distance to the limit at the worst corner. Four rows of the project's own budgets and one row of the specification (NF at ss_hot, by 0.06 dB) are open, each in `signoff/pending` with its figure and its three designed attempts on the extraction (design failure notes, section 8).

| Row | Limit | tt | ss_hot | ss_hot_rc | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Gain at 4 GHz, after trim (dB) | 10 to 15 | 13.25 | 11.39 | 11.06 | 13.48 | 14.42 | met, 0.58 dB margin |
| Gain at 4 GHz, mid code 8 (dB) | printed | 12.91 | 11.89 | 10.24 | 13.94 | 14.70 | |
| Trim code picked at 27 C, 1.2 V | 4 to 9 at tt (own row) | 10 | 5 | 14 | 5 | 6 | open at tt |
| Gain after trim, 30 mismatch samples at tt (dB) | 10 to 15 | 13.13 to 13.27 | | | | | met, 1.73 dB margin |
| Flatness, 3.1 to 4.9 GHz (+/- dB) | at most 1.0 | 0.39 | 0.47 | 0.98 | 0.79 | 0.99 | met, 0.006 dB margin |
| Low-range step at 4 GHz (dB) | 8 to 12 | 9.76 | 9.68 | 9.29 | 10.41 | 9.46 | met, 1.29 dB margin |
| S11, high range (dB) | at most -6 | -9.09 | -9.59 | -8.60 | -9.57 | -8.35 | met, 2.35 dB margin |
| S11, low range (dB) | at most -6 | -8.51 | -9.37 | -9.55 | -8.26 | -7.97 | met, 1.97 dB margin |
| NF at 4 GHz (dB) | at most 4.5 (3.5 at tt, stretch) | 3.45 | 4.56 | 4.26 | 3.16 | 2.96 | open at ss_hot, 0.06 dB over; stretch met at tt, 0.05 dB margin |
| Supply current at tt (mA) | at most 32 | 28.00 | | | | | met, 4.00 mA margin |
| Rollett K, worse of both modes, high / low range | above 1 | 2.34 / 2.82 | 3.59 / 4.37 | 2.60 / 3.29 | 3.44 / 3.96 | 2.15 / 2.54 | met, 1.15 margin |
| \|Delta\|, worse of both modes, high / low range | below 1 | 0.936 / 0.936 | 0.939 / 0.939 | 0.946 / 0.947 | 0.937 / 0.938 | 0.924 / 0.924 | met, 0.053 margin |
| Bias settled after a 1 us / 100 us ramp (us) | at most 1 | 0.162 / 0.049 | 0.222 / 0.047 | 0.328 / 0.049 | 0.242 / 0.047 | 0.105 / 0.047 | met, 0.67 us margin |
| Whole circuit settled after a 1 us / 100 us ramp (us) | at most 1 (own row) | 0.632 / 0.009 | 0.473 / 0.009 | 0.849 / 0.009 | 0.220 / 0.009 | 0.412 / 0.009 | met, 0.15 us margin |
| Pulse-train gain, whole circuit from a ramped supply (dB) | 10 to 15 at tt | 13.13 | | | | | met, 1.87 dB margin |
| Pulses lost or inverted over both ranges | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Worse cascode margin VDS - VDS,sat at the held code (V) | at least 0.05 (own row) | 0.051 | 0.048 | 0.044 | 0.054 | 0.054 | open at ss_hot, ss_hot_rc |
| vcas below vdd at code 15 (V) | at least 0.15 (own row) | | 0.151 | 0.202 | | | met, 1.4 mV margin |
| Follower loss at 4 GHz (dB) | at most 3.5 (own row) | 2.65 | 2.95 | 3.61 | 2.43 | 1.95 | open at ss_hot_rc |
| Core gain, M1 gate to out_core, code 8 (dB) | at least 14.5 at tt (own row) | 14.82 | 14.16 | 11.86 | 16.75 | 17.70 | met at tt, 0.32 dB margin |
| Target (13.2 dB) inside the trim span at 27 C, 1.2 V (dB) | at least 1 (own row) | 0.68 | 1.11 | 0.16 | 1.11 | 1.05 | open at tt, ss_hot_rc |
| Largest / least trim step at 27 C, 1.2 V (dB) | at most 0.5 / above 0 (own rows) | 0.33 / 0.10 | 0.30 / 0.07 | 0.36 / 0.13 | 0.30 / 0.07 | 0.29 / 0.05 | met, 0.14 / 0.05 dB margin |
| M1 current at the held code (mA) | printed | 7.99 | 6.85 | 7.77 | 6.64 | 8.11 | |
| Core output DC at the held code (V) | printed | 0.749 | 0.685 | 0.509 | 0.791 | 0.967 | |
| Follower output common mode (V) | printed | 0.504 | 0.344 | 0.389 | 0.316 | 0.621 | |
| Model against transistors, gain at 4 GHz, worse range (dB) | at most 0.5 | 0.012 | 0.017 | 0.021 | 0.015 | 0.009 | met, 0.48 dB margin |
| Model gain at 4 GHz, high range (dB) | 10 to 15 (own row) | 13.26 | 11.41 | 11.08 | 13.49 | 14.43 | met, 0.57 dB margin |
| Model NF at 4 GHz, high range (dB) | printed | 3.45 | 4.55 | 4.25 | 3.16 | 2.96 | |
| Input P1dB at 4 GHz, high / low range, model (dBm) | at least -16 / -8 (stretch) | -10.4 / -3.9 | -11.4 / -5.0 | -13.7 / -5.7 | -12.5 / -5.5 | -9.8 / -3.1 | met, 2.30 / 2.30 dB margin |
| Core tilt, 4.9 over 3.1 GHz, lna_core alone (dB) | at least -3.5 (own row) | -0.25 | | -1.51 | | 1.03 | met, 1.99 dB margin |
| LU.b violations, drawn core (own measurement) | 0 | 0 | | | | | met |
| Wide-metal spacing violations, drawn core (own measurement) | 0 | 0 | | | | | met |

The core tilt comes from `signoff run signoff/lna_core.toml` in the same CI run, on the same extraction. The wiring that Magic finds on the drawn core, printed by `make extract` on the same commit, is below; the design plan's budgets (sections 7 and 11) are at most 90 fF on each core output and 180 fF on each cascode node.

| Net | outp, outn | drainp, drainn | gatep, gaten | all nets |
|---|---|---|---|---|
| Wiring capacitance (fF) | 76.6, 76.6 | 170.8, 170.4 | 98.8, 98.7 | 935.4 |

The curves below were drawn by `make plots` (`tools/plots.py` over `signoff sim` runs of the flatness, s11, noise, gain and model benches at every corner, on commit 169390b and the extraction, whose circuits are those of the CI run). The datasheet holds the rest of them. The shaded band is 3.1 to 4.9 GHz.

![Gain after trim over frequency in both ranges at each corner](doc/gain.png)

![Differential S11 in both ranges at each corner](doc/s11.png)

The drawn core (below, `make picture`) is 307.4 x 143.2 um, drawn by explicit placement and straps. It is clean in the kit's KLayout DRC, and its own extraction passes signoff's pex (the drc and pex items of `signoff run signoff/lna_core.toml` in the same CI run). signoff's LVS cannot read the isolated wells, so the lvs item stays open; the netgen match that `make extract` runs, the well check, a resistor body check and a device size check stand in. The crossings beyond the lock are recorded in `doc/crossings.rst`, rerun on the extraction of commit b105a26, whose circuits and drawn core are those of the CI run. The rows still open and the items that the sign-off command cannot serve stand in `signoff/pending`, which CI prints.

![Drawn gain core lna_core](doc/lna_core_layout.png)

## 4 Use

The project needs these tools on the machine: `signoff`, the sign-off command that judges every row of the specification; ngspice 45 with its shared library `libngspice`; the IHP SG13G2 kit under `$PDK_ROOT`; KLayout with the kit's PCells; Magic, which `signoff extract` runs for the project's own extraction of the drawn core; and Python 3 with `venv`. The Python packages, gdstk and the klayout module among them, are pinned in requirements.txt. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

The main job, the whole LNA from a ramped supply with its BPSK pulse train at typical:

    make typical

The tests, which CI runs (pytest on the measurement code and the extraction script, then the drawn core and its extraction, then `signoff run` whole on each configuration in signoff/):

    make check

Every small-signal figure is taken at an operating point that its bench compares with the state reached from a ramped supply (within 5 mV and 1%). After one 1 us ramp the bench walks every state that it reads, 3 us on the first and 1.5 us on each later one, and samples each state's last 0.1 us, over which it must drift by less than 0.5 mV and 0.1%.

`.ci/run` on a clean clone of commit 731b74f, alone on this 8-core machine with signoff's default cores and an empty HOME, took 11 min 16 s of wall time and 50.5 min of CPU time (49 min 25 s user, 1 min 4 s system), 0.5 min over the 50 CPU-minutes that keep a 2-core machine within 30 minutes. The spec item of signoff/tickpulse.toml took 318 s and its faults 215 s. It ended SIGNOFF OPEN on both configurations, and its figures are those of section 3. A second clean-clone run, of commit 3f2e6e8, which changed only documents and one row's description, took 11 min 1 s and 50.5 min of CPU time (49 min 29 s user, 1 min 1 s system) and gave the same datasheet table figure for figure. A third, of commit 374856f (a layout constant named, with the drawn GDS unchanged, and documents), took 10 min 21 s and 46.8 min of CPU time (45 min 52 s user, 58 s system), again with the same figures, so the CPU time of one run on this machine varies by about 4 minutes. No bench gained a transient since commit a9186fd (the admittance tables and the noise split add AC and noise analyses only, and no operating point needed the gmin retry), so the run holds the same 214 transients: 148 settled-state walks with 2410 us of simulated time in all (78 searches of 16 codes over 26.52 us each, 40 walks of two states over 5.52 us and 30 of one state over 4.02 us), 5 pulse-train runs of 2.05 us, one 3 us supply-current run, 30 level runs of 15.5 ns for the model and 30 start-up runs (15 over 5 us and 15 over 104 us). A clean-clone run of commit a9186fd took 7 min 59 s and 33.0 CPU-minutes on the machine of an earlier session. The gain, noise, model, tran, startup and startup_loaded benches of commit a9186fd and of commit 731b74f, run side by side on this machine at tt, took 19.2 and 19.9 s, 19.3 and 17.1 s, 65.5 and 58.3 s, 46.6 and 43.9 s, 32.4 and 30.1 s, and 73.2 and 62.2 s of CPU time, so the rise from 33.0 CPU-minutes does not come from the benches; the earlier machine is not at hand to time them there, and the CI run of commit a9186fd was not repeated here.

Other targets are `make gmid` (the gm/ID table), `make corners` (every bench at typical), `make plots` (the datasheet curves, which are generated files), `make datasheet-table` (the datasheet's electrical table from the last full sign-off run), `make layout` (the drawn core into build/layout/), `make extract` (its extraction, below), `make picture` (its picture in doc/) and `make crossings` (every bench at the corners beyond the lock, outside CI, and the crossings table). `make power-sweep` drives the whole amplifier on transistors with a 4 GHz tone at each input power in both ranges at typical and records the points and P1dB in `doc/power_sweep.csv`, and `make touchstone` writes the mixed-mode S-parameters of both ranges at typical as Touchstone 2.0 files into build/touchstone/. `make tran-wave` writes the pulse-train waveform of the tran bench (build/tran_wave/spec/tran_wave/CORNER/tran_wave.csv, at typical unless WAVE_CORNER names another corner), which CI never writes. All three run from `records/tickpulse.toml`, outside CI. `make extract` writes the project's own extraction of the drawn core, build/layout/lna_core.extracted.spice, which both configurations name as the core's `extracted` netlist because signoff's pex cannot extract the isolbox. It runs `signoff extract` (Magic, with a netgen match that must report "Circuits match uniquely") on a generated copy of the schematic without its isolbox lines, folds identical parallel fingers into instances with m, keeps Magic's capacitors as written, reads each isolation well's drawn size and nets from Magic's extraction of the same GDS and adds its isolbox line, compares each resistor's body net and every device's size with the schematic, and prints the wiring on the core's outputs, cascode nodes and gates. After folding, each group of parallel transistors on the same nets must agree with the schematic in total width and length within 1% and in gate count exactly, and each resistor and capacitor in w, l and count within 1%; dummy fingers, with every terminal on one net, are left out as in the match. It fails on a missing, extra, floating or resized well, a ring on another net, a device of another size, a device on one side only or a netlist it cannot read.

## 5 Contents

The files are laid out as below.

| Path | Contents |
|---|---|
| cells/ | lna_core, lna_bias and lna_follower, one hand-written subcircuit a file, and lna_top with the off-core parts |
| benches/ | ngspice testbenches, the fixture (bias tees, bond wires, mixer port), the bench driver and the model's block runs |
| tickpulse/ | behavioural model, trim picker, flatness, S11 and stability readers, Touchstone writer, pulse correlator, tone and settling readers, ngspice session |
| tests/ | pytest tests of the measurement code and the extraction script, and the planted faults |
| layout/ | the layout script of lna_core (gdstk with the kit's PCells), its picture renderer, the extraction script with its configuration, and the LU.b and wide-metal spacing measurement |
| tables/, tools/ | the gm/ID table and its generator, the plot and crossings-table writers |
| signoff/ | the sign-off configurations (the amplifier on transistors, and the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the corners beyond the lock, run outside CI |
| records/ | the configuration of the power sweep and the Touchstone views, run outside CI |
| doc/ | the datasheet with its curves and power sweep record, the design review record, the design failure notes and the crossings record |
