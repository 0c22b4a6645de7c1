# tickpulse-lna

tickpulse-lna is a differential low-noise amplifier for the 3.1 to 4.9 GHz impulse-radio UWB receiver of a wearable patch. It takes the antenna signal from a 100 ohm differential input and drives the RF port of the I/Q mixer (200 ohm differential, 150 fF per side) with flat voltage gain, 13 dB by design and 10 to 15 dB by specification. It is built in IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over -20 to 85 C. Gain is the differential voltage across the mixer load over half the source voltage.

Each side is a cascode common-source stage (M1, M2) inside an Rf-Cf resistive shunt-feedback loop, loaded by rsil in series with a lumped inductor. A series gate inductor completes the broadband match. The two sides share no tail source, so the stage keeps its swing at 1.08 V. M1 runs near gm/ID 10 (7.7 to 11.6 mA a side at the held codes), and M2 sits in an isolated p-well with its bulk on its source. A constant-gm bias with an rsil resistor holds gm x RL over temperature and carries a 4-bit current trim, and vcas comes from a wide-swing reference that copies M2 on an M1 copy held at the target VDS of M1, fed from the trimmed mirror. A low gain range, chosen by one pin, switches AC-coupled load and feedback branches. AC-coupled source followers, re-biased from vdd and each in its own isolated p-well, drive the mixer, and part of each sink is driven from the opposite output so that it cancels the mixer port's conductance in the differential mode. The technique follows Feng Lisong et al., "A 0.18 um CMOS 3-5 GHz broadband flat gain low noise amplifier", Journal of Semiconductors 31(2), 2010, sections 3.1 to 3.3.

The load departs from that technique. With RL of 58 ohm, Lload of 2.5 nH and about 0.62 pF on the core output, m = L/(R^2 C) is about 1.2 at typical, so Lload and the core output form a tank near 4 GHz rather than a shunt-peaked load with m near 0.41. Loads with m near 0.41 were run and gave too little gain or more ripple at the slow hot corners, and the departure stands in `signoff/pending`.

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

The figures below come from the sign-off run `signoff run signoff/tickpulse.toml` of 2026-12-23 on the circuits of commit df5ef44. Every figure is on the schematic (no layout is extracted yet), at the trimmed code unless the row says otherwise, and each column is one locked corner. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with low resistance and high capacitance at the slow corners and the reverse at the fast one.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Gain at 4 GHz, after trim (dB) | 10 to 15 | 11.58 | 8.11 | 10.52 | 13.52 | open at ss_hot |
| Gain at 4 GHz, mid code 8 (dB) | printed | 11.09 | 8.59 | 11.55 | 12.64 | |
| Trim code picked at 27 C, 1.2 V | | 14 | 11 | 11 | 15 | |
| Gain after trim, 30 mismatch samples at tt (dB) | 10 to 15 | 11.20 to 11.78 | | | | met |
| Flatness, 3.1 to 4.9 GHz (+/- dB) | at most 1.0 | 0.84 | 1.38 | 0.99 | 0.51 | open at ss_hot |
| Low-range step at 4 GHz (dB) | 8 to 12 | 8.76 | 8.69 | 8.60 | 8.46 | met |
| S11, high range (dB) | at most -6 | -11.77 | -10.36 | -11.94 | -12.02 | met |
| S11, low range (dB) | at most -6 | -9.06 | -7.79 | -7.86 | -10.23 | met |
| NF at 4 GHz (dB) | at most 4.5 (3.5 at tt, stretch) | 3.82 | 5.54 | 3.83 | 2.97 | open at ss_hot |
| Supply current at tt (mA) | at most 32 | 31.58 | | | | met |
| Rollett K, worse of both modes, high / low range | above 1 | 2.61 / 2.85 | 4.70 / 5.07 | 3.87 / 3.93 | 1.76 / 1.91 | met |
| \|Delta\|, worse of both modes, high / low range | below 1 | 0.939 / 0.939 | 0.945 / 0.945 | 0.939 / 0.939 | 0.933 / 0.933 | met |
| Bias settled after a 1 us / 100 us ramp (us) | at most 1 | 0.105 / 0.047 | 0.142 / 0.047 | 0.108 / 0.045 | 0.177 / 0.047 | met |
| Whole circuit settled after a 1 us / 100 us ramp (us) | at most 1 | 0.582 / 0.009 | 0.362 / 0.009 | 0.128 / 0.007 | 0.793 / 0.009 | met |
| Pulse-train gain, whole circuit from a ramped supply (dB) | 10 to 15 at tt | 11.32 | | | | met |
| Pulses lost or inverted over both ranges | 0 | 0 | 0 | 0 | 0 | met |
| Core output DC at the held code (V) | printed | 0.627 | 0.472 | 0.436 | 0.782 | |
| Follower output common mode (V) | printed | 0.518 | 0.384 | 0.323 | 0.655 | |

The curves below were drawn by `make plots` (`tools/plots.py` over `signoff sim` runs of the flatness and s11 benches at every corner, same circuits, on the schematic). The shaded band is 3.1 to 4.9 GHz.

![Gain after trim over frequency at each corner](doc/gain.png)

![Differential S11 in both ranges at each corner](doc/s11.png)

The rows of the model and of the drawn core (model agreement, P1dB, LU.b and wide-metal spacing) are not built yet. They stand with the three open rows in `signoff/pending`, which CI prints.

## 4 Use

The project needs these tools on the machine: `signoff`, the sign-off command that judges every row of the specification; ngspice 45 with its shared library `libngspice`; the IHP SG13G2 kit under `$PDK_ROOT`; and Python 3 with `venv`. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

The main job, the whole LNA from a ramped supply with its BPSK pulse train at typical:

    make typical

The tests, which CI runs (pytest on the measurement code, then `signoff run signoff/tickpulse.toml` whole):

    make check

Other targets are `make gmid` (the gm/ID table), `make corners` (every bench at typical) and `make plots` (the datasheet curves, which are generated files). `make lvs-kit` compares the drawn core with its schematic in the kit's KLayout LVS and checks the isolated wells of M2 by geometry, because the sign-off LVS cannot read the isolbox. It is not a sign-off row.

## 5 Contents

The files are laid out as below.

| Path | Contents |
|---|---|
| cells/ | lna_core, lna_bias and lna_follower, one hand-written subcircuit a file, and lna_top with the off-core parts |
| benches/ | ngspice testbenches, the fixture (bias tees, bond wires, mixer port) and the bench driver |
| tickpulse/ | trim picker, flatness, S11 and stability readers, pulse correlator, settling reader, ngspice session |
| tests/ | pytest tests of the measurement code, and the planted faults |
| tables/, tools/ | the gm/ID table and its generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review record and the design failure notes |
