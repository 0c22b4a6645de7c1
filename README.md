# tickpulse-lna

tickpulse-lna is a differential low-noise amplifier for the 3.1 to 4.9 GHz impulse-radio UWB receiver of a wearable patch. It takes the antenna signal from a 100 ohm differential input and drives the RF port of the I/Q mixer (200 ohm differential, 150 fF per side) with about 13 dB of flat voltage gain. It is built in IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over -20 to 85 C. Gain is the differential voltage across the mixer load over half the source voltage.

Each side is a cascode common-source stage (M1, M2) inside an Rf-Cf resistive shunt-feedback loop, loaded by rsil in series with a lumped inductor (a shunt-peaked load with m near 0.41). A series gate inductor completes the broadband match. The two sides share no tail source, so the stage keeps its swing at 1.08 V. A constant-gm bias with an rsil resistor holds gm x RL over temperature and carries a 4-bit current trim. A low gain range, chosen by one pin, switches AC-coupled load and feedback branches. AC-coupled source followers, re-biased from vdd, drive the mixer. The technique follows Feng Lisong et al., "A 0.18 um CMOS 3-5 GHz broadband flat gain low noise amplifier", Journal of Semiconductors 31(2), 2010, sections 3.1 to 3.3.

## 1 Block diagram

The diagram shows one side of the signal path and the shared parts.

```
 rfin_p -- pad, ESD -- Lg -- C1 --+-- M1/M2 cascode --+-- core_p -- Ccpl --+-- follower -- out_p --> mixer
                                  |                   |                    |
                                  +--- Rf -- Cf ------+  RL -- Lload -- vdd |  rhigh from vdd
                                  +- C - Rf_lo - S - C+  RL_lo - C - S -vss |  sink on vsfn
                               rhigh from vbias        (S: NMOS switch, channel at vss through rhigh)
 lna_bias: beta multiplier (rsil), start-up, 4-bit trim DAC, replica --> vbias, vcas, vbleed, vsfn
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

RESULTS

## 4 Use

The project needs these tools on the machine: `signoff`, the sign-off command that judges every row of the specification; ngspice 45 with its shared library `libngspice`; the IHP SG13G2 kit under `$PDK_ROOT`; and Python 3 with `venv`. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

The main job, the whole LNA from a ramped supply with its BPSK pulse train at typical:

    make typical

The tests, which CI runs (pytest on the measurement code, then `signoff run signoff/tickpulse.toml` whole):

    make check

Other targets are `make gmid` (the gm/ID table) and `make corners` (every bench at typical).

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
