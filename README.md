# tickpulse-lna

tickpulse-lna is a differential low-noise amplifier for the 3.1 to 4.9 GHz impulse-radio UWB receiver of a wearable patch. It takes the antenna signal from a 100 ohm differential input and drives the RF port of the I/Q mixer (200 ohm differential, 150 fF per side) with flat voltage gain, 13 dB by design and 10 to 15 dB by specification. It is built in IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over -20 to 85 C. Gain is the differential voltage across the mixer load over half the source voltage.

Each side is a cascode common-source stage (M1, M2) inside an Rf-Cf resistive shunt-feedback loop, loaded by rsil in series with a lumped inductor. A series gate inductor completes the broadband match. The two sides share no tail source, so the stage keeps its swing at 1.08 V. M1 runs near gm/ID 10 (7.2 to 15.8 mA a side at the held codes), and M2 sits in an isolated p-well with its bulk on its source. A constant-gm bias with an rsil resistor holds gm x RL over temperature and carries a 4-bit current trim, and vcas comes from a wide-swing reference that copies M2 on an M1 copy held at the target VDS of M1, fed from the trimmed mirror. A low gain range, chosen by one pin, switches AC-coupled load and feedback branches. AC-coupled source followers, re-biased from vdd and each in its own isolated p-well, drive the mixer, and part of each sink is driven from the opposite output so that it cancels the mixer port's conductance in the differential mode. The technique follows Feng Lisong et al., "A 0.18 um CMOS 3-5 GHz broadband flat gain low noise amplifier", Journal of Semiconductors 31(2), 2010, sections 3.1 to 3.3.

The load departs from that technique. With RL of 58 ohm, Lload of 2.5 nH and about 0.62 pF on the core output, m = L/(R^2 C) is about 1.2 at typical, so Lload and the core output form a tank near 4 GHz rather than a shunt-peaked load with m near 0.41. Loads with m near 0.41 were run and gave too little gain or more ripple at the slow hot corners, and the departure stands in `signoff/pending`.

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
           --> vbias, vcas, vbleed, vsfn
 range_lo --> buffer in lna_core --> gates of the range switches
```

## 2 Pins

The pins of `lna_top` are listed below.

| Pin | Direction | Function |
|---|---|---|
| rfin_p, rfin_n | input | RF input pads, 100 ohm differential, 0 V DC |
| out_p, out_n | output | To the mixer RF port, DC-coupled, common mode about vdd less 0.7 V |
| range_lo | input | CMOS level, 1 selects the low gain range |
| trim3..trim0 | input | Static binary current-trim code, trim3 the MSB |
| vdd, vss | supply | 1.08 to 1.32 V, one ground |

## 3 Results

The figures below come from the sign-off run `signoff run signoff/tickpulse.toml` of 2026-12-24 on commit bf9729a (spec section; its circuits and drawn core are those of commit 05b88ff, whose layout change leaves the product's GDS unchanged). Every row is taken on the project's own extraction of the drawn core (`make extract`), with the bias and the follower, which the specification leaves undrawn, on their schematics; signoff therefore labels the rows "schematic". Figures are at the trimmed code unless the row says otherwise, and each column is one locked corner: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, low resistance, high capacitance), ss_hot_rc (1.08 V, 85 C, high resistance and capacitance), ss_cold (1.08 V, -20 C, low resistance, high capacitance) and ff_cold (1.32 V, -20 C, low resistance and capacitance). A margin is the distance to the limit at the worst corner. The drawn wiring and the fringe of every drawn finger lowered the gain at code 15, so several rows that the schematic met are now open, each in `signoff/pending` with its figure.

| Row | Limit | tt | ss_hot | ss_hot_rc | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Gain at 4 GHz, after trim (dB) | 10 to 15 | 12.47 | 10.60 | 9.11 | 13.44 | 14.41 | open at ss_hot_rc, 0.89 dB short |
| Gain at 4 GHz, mid code 8 (dB) | printed | 11.24 | 9.78 | 7.41 | 12.96 | 13.59 | |
| Trim code picked at 27 C, 1.2 V | 4 to 9 at tt (own row) | 15 | 14 | 15 | 14 | 15 | open at tt |
| Gain after trim, 30 mismatch samples at tt (dB) | 10 to 15 | 11.98 to 13.01 | | | | | met, 1.98 dB margin |
| Flatness, 3.1 to 4.9 GHz (+/- dB) | at most 1.0 | 0.25 | 0.43 | 1.17 | 0.41 | 0.57 | open at ss_hot_rc |
| Low-range step at 4 GHz (dB) | 8 to 12 | 8.84 | 8.68 | 8.14 | 9.43 | 8.54 | met, 0.14 dB margin |
| S11, high range (dB) | at most -6 | -12.87 | -14.17 | -9.75 | -13.82 | -11.17 | met, 3.75 dB margin |
| S11, low range (dB) | at most -6 | -8.55 | -9.02 | -11.77 | -6.80 | -6.62 | met, 0.62 dB margin |
| NF at 4 GHz (dB) | at most 4.5 (3.5 at tt, stretch) | 3.82 | 4.86 | 5.35 | 3.09 | 2.89 | open at ss_hot, ss_hot_rc; stretch missed at tt |
| Supply current at tt (mA) | at most 32 | 33.97 | | | | | open, 1.97 mA over at code 15 |
| Rollett K, worse of both modes, high / low range | above 1 | 2.76 / 3.26 | 4.05 / 4.85 | 4.54 / 5.51 | 2.66 / 3.08 | 1.62 / 1.99 | met, 0.62 margin |
| \|Delta\|, worse of both modes, high / low range | below 1 | 0.934 / 0.935 | 0.941 / 0.941 | 0.948 / 0.948 | 0.931 / 0.931 | 0.917 / 0.918 | met, 0.052 margin |
| Bias settled after a 1 us / 100 us ramp (us) | at most 1 | 0.153 / 0.047 | 0.226 / 0.047 | 0.348 / 0.049 | 0.232 / 0.045 | 0.101 / 0.045 | met, 0.65 us margin |
| Whole circuit settled after a 1 us / 100 us ramp (us) | at most 1 (own row) | 0.696 / 0.009 | 0.524 / 0.009 | 0.963 / 0.009 | 0.309 / 0.007 | 0.454 / 0.007 | met, 37 ns margin |
| Pulse-train gain, whole circuit from a ramped supply (dB) | 10 to 15 at tt | 12.38 | | | | | met, 2.38 dB margin |
| Pulses lost or inverted over both ranges | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Worse cascode margin VDS - VDS,sat at the held code (V) | at least 0.05 (own row) | 0.061 | 0.052 | 0.053 | 0.037 | 0.072 | open at ss_cold |
| vcas below vdd at code 15 (V) | at least 0.15 (own row) | | 0.156 | 0.222 | | | met, 5.8 mV margin |
| Follower loss at 4 GHz (dB) | at most 3.5 (own row) | 2.58 | 3.12 | 3.91 | 2.18 | 1.69 | open at ss_hot_rc |
| Core gain, M1 gate to out_core, code 8 (dB) | at least 14.5 at tt (own row) | 12.79 | 11.69 | 8.81 | 15.70 | 16.53 | open at tt |
| 13 dB inside the trim span at 27 C, 1.2 V (dB) | at least 1 (own row) | -0.53 | 0.08 | -1.17 | 0.08 | -0.11 | open |
| Largest / least trim step at 27 C, 1.2 V (dB) | at most 0.5 / above 0 (own rows) | 0.44 / 0.13 | 0.39 / 0.08 | 0.47 / 0.17 | 0.39 / 0.08 | 0.39 / 0.08 | met, 0.03 / 0.08 dB margin |
| M1 current at the held code (mA) | printed | 10.49 | 10.15 | 7.18 | 13.49 | 15.80 | |
| Core output DC at the held code (V) | printed | 0.702 | 0.568 | 0.628 | 0.559 | 0.751 | |
| Follower output common mode (V) | printed | 0.499 | 0.357 | 0.403 | 0.288 | 0.593 | |
| Model against transistors, gain at 4 GHz, worse range (dB) | at most 0.5 | 0.015 | 0.025 | 0.015 | 0.037 | 0.014 | met, 0.46 dB margin |
| Model gain at 4 GHz, high range (dB) | 10 to 15 (own row) | 12.48 | 10.62 | 9.12 | 13.48 | 14.42 | open at ss_hot_rc |
| Model NF at 4 GHz, high range (dB) | printed | 3.82 | 4.85 | 5.35 | 3.09 | 2.89 | |
| Input P1dB at 4 GHz, high / low range, model (dBm) | at least -16 / -8 (stretch) | -11.3 / -3.8 | -13.0 / -4.9 | -11.4 / -5.9 | -16.2 / -5.9 | -11.8 / -2.6 | stretch high missed at ss_cold by 0.17 dB; low met, 2.12 dB margin |
| Core tilt, 4.9 over 3.1 GHz, lna_core alone (dB) | at least -3.5 (own row) | -1.11 | | -2.45 | | 0.05 | met, 1.05 dB margin |
| LU.b violations, drawn core (own measurement) | 0 | 0 | | | | | met |
| Wide-metal spacing violations, drawn core (own measurement) | 0 | 0 | | | | | met |

The core tilt comes from `signoff run signoff/lna_core.toml` of 2026-12-24 on commit bf9729a, on the same extraction. The wiring that Magic finds on the drawn core, printed by `make extract` on the same commit, is below; the design plan's budgets (sections 7 and 11) are at most 90 fF on each core output and 180 fF on each cascode node.

| Net | outp, outn | drainp, drainn | gatep, gaten | all nets |
|---|---|---|---|---|
| Wiring capacitance (fF) | 85.9, 85.9 | 174.1, 173.7 | 98.8, 98.8 | 1011.6 |

The curves below were drawn by `make plots` (`tools/plots.py` over `signoff sim` runs of the flatness, s11, noise, gain and model benches at every corner, on commit e85e7b8 and the schematic). The datasheet holds the rest of them. The shaded band is 3.1 to 4.9 GHz.

![Gain after trim over frequency in both ranges at each corner](doc/gain.png)

![Differential S11 in both ranges at each corner](doc/s11.png)

The drawn core (below, `make picture`) is 309.0 x 149.6 um, drawn by explicit placement and straps. It is clean in the kit's KLayout DRC, and its own extraction passes signoff's pex (the drc and pex items of `signoff run signoff/lna_core.toml` of 2026-12-24 on commit bf9729a). signoff's LVS cannot read the isolated wells, so the lvs item stays open; the netgen match that `make extract` runs, the well check, a resistor body check and a device size check stand in. The crossings beyond the lock are recorded in `doc/crossings.rst`, on the schematic and not yet rerun on the extraction. The rows still open and the items that the sign-off command cannot serve stand in `signoff/pending`, which CI prints.

![Drawn gain core lna_core](doc/lna_core_layout.png)

## 4 Use

The project needs these tools on the machine: `signoff`, the sign-off command that judges every row of the specification; ngspice 45 with its shared library `libngspice`; the IHP SG13G2 kit under `$PDK_ROOT`; KLayout with the kit's PCells; Magic, which `signoff extract` runs for the project's own extraction of the drawn core; and Python 3 with `venv`. The Python packages, gdstk and the klayout module among them, are pinned in requirements.txt. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

The main job, the whole LNA from a ramped supply with its BPSK pulse train at typical:

    make typical

The tests, which CI runs (pytest on the measurement code and the extraction script, then the drawn core and its extraction, then `signoff run` whole on each configuration in signoff/):

    make check

Every small-signal figure is taken at an operating point that its bench compares with the state reached from a ramped supply (within 5 mV and 1%). After one 1 us ramp the bench walks every state that it reads, 3 us on the first and 1.5 us on each later one, and samples each state's last 0.1 us, over which it must drift by less than 0.5 mV and 0.1%.

`.ci/run` on a clean clone of commit a9186fd, alone on this 8-core machine with signoff's default cores and an empty HOME, took 7 min 59 s of wall time and 33.0 min of CPU time (32 min 18 s user, 44 s system). The spec item of signoff/tickpulse.toml took 211 s and its faults 163 s. The run holds 214 transients. 148 of them are settled-state walks with 2410 us of simulated time in all: 78 searches of 16 codes over 26.52 us each, 40 walks of two states over 5.52 us and 30 of one state over 4.02 us. The others are 5 pulse-train runs of 2.05 us, one 3 us supply-current run, 30 level runs of 15.5 ns for the model and 30 start-up runs (15 over 5 us and 15 over 104 us). It ended SIGNOFF OPEN on both configurations, its values.csv equals that of a clean-clone run of commit 2e5fb3c row for row, and its figures are those of section 3.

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
