# tickpulse-lna

tickpulse-lna is a differential low-noise amplifier for the 3.1 to 4.9 GHz impulse-radio UWB receiver of a wearable patch. It takes the antenna signal from a 100 ohm differential input and drives the RF port of the I/Q mixer (200 ohm differential, 150 fF per side) with flat voltage gain, 13 dB by design and 10 to 15 dB by specification. It is built in IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over -20 to 85 C. Gain is the differential voltage across the mixer load over half the source voltage.

Each side is a cascode common-source stage (M1, M2) inside an Rf-Cf resistive shunt-feedback loop, loaded by rsil in series with a lumped inductor. A series gate inductor completes the broadband match. The two sides share no tail source, so the stage keeps its swing at 1.08 V. M1 runs near gm/ID 10 (7.2 to 11.6 mA a side at the held codes), and M2 sits in an isolated p-well with its bulk on its source. A constant-gm bias with an rsil resistor holds gm x RL over temperature and carries a 4-bit current trim, and vcas comes from a wide-swing reference that copies M2 on an M1 copy held at the target VDS of M1, fed from the trimmed mirror. A low gain range, chosen by one pin, switches AC-coupled load and feedback branches. AC-coupled source followers, re-biased from vdd and each in its own isolated p-well, drive the mixer, and part of each sink is driven from the opposite output so that it cancels the mixer port's conductance in the differential mode. The technique follows Feng Lisong et al., "A 0.18 um CMOS 3-5 GHz broadband flat gain low noise amplifier", Journal of Semiconductors 31(2), 2010, sections 3.1 to 3.3.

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

The figures below come from the sign-off run `signoff run signoff/tickpulse.toml` of 2026-12-24 on commit 6415bbc (SIGNOFF OPEN). Every figure is on the schematic, because the sign-off command cannot extract the drawn core (section 4 and `signoff/pending`). Figures are at the trimmed code unless the row says otherwise, and each column is one locked corner: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, low resistance, high capacitance), ss_hot_rc (1.08 V, 85 C, high resistance and capacitance), ss_cold (1.08 V, -20 C, low resistance, high capacitance) and ff_cold (1.32 V, -20 C, low resistance and capacitance). A margin is the distance to the limit at the worst corner.

| Row | Limit | tt | ss_hot | ss_hot_rc | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Gain at 4 GHz, after trim (dB) | 10 to 15 | 12.97 | 10.66 | 10.10 | 13.75 | 14.48 | met, 0.10 dB margin |
| Gain at 4 GHz, mid code 8 (dB) | printed | 12.13 | 10.66 | 8.42 | 13.75 | 14.48 | |
| Trim code picked at 27 C, 1.2 V | 4 to 9 at tt (own row) | 12 | 8 | 15 | 8 | 8 | open at tt |
| Gain after trim, 30 mismatch samples at tt (dB) | 10 to 15 | 12.72 to 13.09 | | | | | met, 1.91 dB margin |
| Flatness, 3.1 to 4.9 GHz (+/- dB) | at most 1.0 | 0.33 | 0.45 | 1.05 | 0.64 | 0.83 | open at ss_hot_rc |
| Low-range step at 4 GHz (dB) | 8 to 12 | 8.62 | 8.39 | 8.09 | 9.20 | 8.20 | met, 0.09 dB margin |
| S11, high range (dB) | at most -6 | -9.76 | -9.17 | -6.98 | -10.84 | -9.42 | met, 0.98 dB margin |
| S11, low range (dB) | at most -6 | -8.14 | -8.73 | -9.30 | -7.18 | -7.24 | met, 1.18 dB margin |
| NF at 4 GHz (dB) | at most 4.5 (3.5 at tt, stretch) | 3.98 | 5.31 | 5.29 | 3.34 | 3.18 | open at ss_hot, ss_hot_rc |
| Supply current at tt (mA) | at most 32 | 31.46 | | | | | met, 0.54 mA margin |
| Rollett K, worse of both modes, high / low range | above 1 | 2.54 / 3.02 | 4.07 / 4.92 | 3.79 / 4.61 | 2.57 / 2.98 | 1.72 / 2.09 | met, 0.72 margin |
| \|Delta\|, worse of both modes, high / low range | below 1 | 0.921 / 0.921 | 0.929 / 0.929 | 0.939 / 0.939 | 0.916 / 0.916 | 0.899 / 0.899 | met, 0.061 margin |
| Bias settled after a 1 us / 100 us ramp (us) | at most 1 | 0.146 / 0.047 | 0.222 / 0.047 | 0.342 / 0.049 | 0.230 / 0.045 | 0.102 / 0.045 | met, 0.66 us margin |
| Whole circuit settled after a 1 us / 100 us ramp (us) | at most 1 (own row) | 0.683 / 0.009 | 0.512 / 0.009 | 0.948 / 0.009 | 0.339 / 0.007 | 0.449 / 0.007 | met, 52 ns margin |
| Pulse-train gain, whole circuit from a ramped supply (dB) | 10 to 15 at tt | 12.87 | | | | | met, 2.13 dB margin |
| Pulses lost or inverted over both ranges | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Worse cascode margin VDS - VDS,sat at the held code (V) | at least 0.05 (own row) | 0.059 | 0.055 | 0.053 | 0.054 | 0.065 | met, 2.7 mV margin |
| vcas below vdd at code 15 (V) | at least 0.15 (own row) | | 0.156 | 0.222 | | | met, 5.8 mV margin |
| Follower loss at 4 GHz (dB) | at most 3.5 (own row) | 1.89 | 2.41 | 3.19 | 1.55 | 0.99 | met, 0.31 dB margin |
| Core gain, M1 gate to out_core, code 8 (dB) | at least 14.5 at tt (own row) | 13.21 | 12.13 | 9.51 | 15.88 | 16.75 | open at tt |
| 13 dB inside the trim span at 27 C, 1.2 V (dB) | at least 1 (own row) | 0.44 | 1.01 | -0.30 | 1.01 | 0.93 | open |
| Largest / least trim step at 27 C, 1.2 V (dB) | at most 0.5 / above 0 (own rows) | 0.43 / 0.14 | 0.40 / 0.10 | 0.46 / 0.18 | 0.40 / 0.10 | 0.40 / 0.09 | met, 0.04 / 0.09 dB margin |
| M1 current at the held code (mA) | printed | 9.27 | 7.71 | 7.18 | 10.29 | 11.65 | |
| Core output DC at the held code (V) | printed | 0.761 | 0.693 | 0.628 | 0.685 | 0.902 | |
| Follower output common mode (V) | printed | 0.499 | 0.354 | 0.403 | 0.285 | 0.589 | |
| Model against transistors, gain at 4 GHz, worse range (dB) | at most 0.5 | 0.012 | 0.016 | 0.015 | 0.026 | 0.009 | met, 0.47 dB margin |
| Model gain at 4 GHz, high range (dB) | 10 to 15 (own row) | 12.98 | 10.67 | 10.12 | 13.77 | 14.49 | met, 0.12 dB margin |
| Model NF at 4 GHz, high range (dB) | printed | 3.98 | 5.31 | 5.29 | 3.34 | 3.18 | |
| Input P1dB at 4 GHz, high / low range, model (dBm) | at least -16 / -8 (stretch) | -11.2 / -4.1 | -11.5 / -4.9 | -11.2 / -5.3 | -15.3 / -6.4 | -11.8 / -3.7 | met, 0.75 / 1.65 dB margin |
| LU.b violations, drawn core (own measurement) | 0 | 0 | | | | | met |
| Wide-metal spacing violations, drawn core (own measurement) | 0 | 0 | | | | | met |

The curves below were drawn by `make plots` (`tools/plots.py` over `signoff sim` runs of the flatness, s11, noise, gain and model benches at every corner, on commit e85e7b8 and the schematic). The datasheet holds the rest of them. The shaded band is 3.1 to 4.9 GHz.

![Gain after trim over frequency in both ranges at each corner](doc/gain.png)

![Differential S11 in both ranges at each corner](doc/s11.png)

The drawn core (below, `make picture`) is 467.8 x 151.3 um. It is clean in the kit's KLayout DRC (the drc item of `signoff run signoff/lna_core.toml` of 2026-12-24 on commit a47e665) and matches its schematic in the kit's KLayout LVS (`make lvs-kit` on the same commit), but the sign-off LVS and extraction cannot read its isolated wells, so no row is taken on the extraction yet. An extraction of an earlier version of the drawn core, made outside sign-off on a copy with its isolated wells removed, put about 119 fF of wiring on each core output and lowered the core gain at tt by 1.3 dB at 3.1 GHz and 2.2 dB at 4.9 GHz (core_tilt bench). That estimate is not a sign-off figure, but it is the largest risk to the rows now met on the schematic. The crossings beyond the lock are recorded in `doc/crossings.rst`. The rows still open and the items that the sign-off command cannot serve stand in `signoff/pending`, which CI prints.

![Drawn gain core lna_core](doc/lna_core_layout.png)

## 4 Use

The project needs these tools on the machine: `signoff`, the sign-off command that judges every row of the specification; ngspice 45 with its shared library `libngspice`; the IHP SG13G2 kit under `$PDK_ROOT`; KLayout with the kit's PCells, and the kit's Python (`$PYTHON_EXE`) for its KLayout LVS; and Python 3 with `venv`. The Python packages, gdstk and the klayout module among them, are pinned in requirements.txt. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

The main job, the whole LNA from a ramped supply with its BPSK pulse train at typical:

    make typical

The tests, which CI runs (pytest on the measurement code, the stand-in LVS of the drawn core, then `signoff run` whole on each configuration in signoff/):

    make check

Other targets are `make gmid` (the gm/ID table), `make corners` (every bench at typical), `make plots` (the datasheet curves, which are generated files), `make datasheet-table` (the datasheet's electrical table from the last full sign-off run), `make layout` (the drawn core into build/layout/), `make picture` (its picture in doc/) and `make crossings` (every bench at the corners beyond the lock, outside CI, and the crossings table). `make power-sweep` drives the whole amplifier on transistors with a 4 GHz tone at each input power in both ranges at typical and records the points and P1dB in `doc/power_sweep.csv`, and `make touchstone` writes the mixed-mode S-parameters of both ranges at typical as Touchstone 2.0 files into build/touchstone/. Both run from `records/tickpulse.toml`, outside CI. `make lvs-kit` compares the drawn core with its schematic in the kit's KLayout LVS and checks the isolated wells of M2 by geometry, because the sign-off LVS cannot read the isolbox. CI runs it, but it is not a sign-off row.

## 5 Contents

The files are laid out as below.

| Path | Contents |
|---|---|
| cells/ | lna_core, lna_bias and lna_follower, one hand-written subcircuit a file, and lna_top with the off-core parts |
| benches/ | ngspice testbenches, the fixture (bias tees, bond wires, mixer port), the bench driver and the model's block runs |
| tickpulse/ | behavioural model, trim picker, flatness, S11 and stability readers, Touchstone writer, pulse correlator, tone and settling readers, ngspice session |
| tests/ | pytest tests of the measurement code, and the planted faults |
| layout/ | the layout script of lna_core (gdstk with the kit's PCells), its picture renderer, the stand-in LVS and the LU.b and wide-metal spacing measurement |
| tables/, tools/ | the gm/ID table and its generator, the plot and crossings-table writers |
| signoff/ | the sign-off configurations (the amplifier on transistors, and the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the corners beyond the lock, run outside CI |
| records/ | the configuration of the power sweep and the Touchstone views, run outside CI |
| doc/ | the datasheet with its curves and power sweep record, the design review record, the design failure notes and the crossings record |
