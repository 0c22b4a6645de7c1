# =============================================================================
# test_model.py  Behavioural LNA model tests on known answers
# =============================================================================
import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN
from scipy.optimize import brentq

from tickpulse.model import (Block, Compression, Lna, ModelError, cascade_noise, load_impedance,
                             noise_factor)

FREQUENCY_HZ = np.linspace(1e9, 8e9, 36)
NOISE_HZ = (3.1e9, 4e9, 4.9e9)
BAND_HZ = np.linspace(3.1e9, 4.9e9, 181)
THETA = np.linspace(0, 2 * np.pi, 512, endpoint=False)
TERMINATIONS = (("short", 0), ("open", 0), ("resistor", 100), ("reactance", 100j))


def z_matrix(z11, z12, z21, z22, frequency_hz=FREQUENCY_HZ):
    z = np.empty((len(frequency_hz), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1] = z11, z12, z21, z22
    return z


def tee(series_in, shunt, series_out):
    return z_matrix(series_in + shunt, shunt, shunt, series_out + shunt)


def tee_noise(series_in, shunt, series_out, kelvin=290.0):
    """Open-output noise runs of a resistive T, from each resistor's 4kTR."""
    psd = {name: 4 * BOLTZMANN * kelvin * value
           for name, value in (("in", series_in), ("shunt", shunt), ("out", series_out))}
    rows = []
    for frequency in NOISE_HZ:
        for termination, zs in TERMINATIONS:
            if termination == "open":
                out = psd["shunt"] + psd["out"]
            else:
                out = (abs(zs + series_in) ** 2 * psd["shunt"] + shunt ** 2 * psd["in"]) \
                    / abs(zs + series_in + shunt) ** 2 + psd["out"]
            rows.append((frequency, termination, zs, out))
    frequency_hz, termination, zs, out = zip(*rows)
    return (np.array(frequency_hz), np.array(termination), np.array(zs, dtype=complex),
            np.array(out))


def attenuator(loss_db):
    """Resistors of a T pad matched to 100 ohm."""
    ratio = 10 ** (loss_db / 20)
    series = 100 * (ratio - 1) / (ratio + 1)
    return series, 2 * 100 * ratio / (ratio ** 2 - 1), series


def transconductor(input_ohm, gm, output_ohm):
    return z_matrix(input_ohm, 1e-3, gm * input_ohm * output_ohm, output_ohm)


def tanh_stage(amplitude_v, gain, saturation_v):
    """Fundamental amplitude of saturation_v tanh(gain a sin / saturation_v)."""
    drive = np.multiply.outer(gain * np.asarray(amplitude_v) / saturation_v, np.sin(THETA))
    return 2 * saturation_v * np.mean(np.tanh(drive) * np.sin(THETA), axis=-1)


def tanh_factor(amplitude_v, gain, saturation_v):
    return tanh_stage(amplitude_v, gain, saturation_v) / (gain * amplitude_v)


def tanh_p1db_v(gain, saturation_v):
    return brentq(lambda a: tanh_factor(a, gain, saturation_v) - 10 ** (-1 / 20),
                  1e-6 * saturation_v / gain, 10 * saturation_v / gain)


def tanh_levels(gain, saturation_v, count=6):
    levels = np.geomspace(0.05, 2, count) * tanh_p1db_v(gain, saturation_v)
    return levels, tanh_stage(levels, gain, saturation_v)


# =============================================================================
# Rational fit and cascade
# =============================================================================

def test_two_pole_one_zero_response_is_recovered():
    s = 2j * np.pi * FREQUENCY_HZ
    pole = 2 * np.pi * 4e9 * (-1 / 6 + 1j * np.sqrt(1 - 1 / 36))
    denominator = (s - pole) * (s - np.conj(pole))
    z21 = 1.2e13 * (s + 2 * np.pi * 1e9) / denominator
    z22 = 8e11 * s / denominator
    z11 = 40 + 1 / (s * 300e-15)
    block = Block.from_data("core", FREQUENCY_HZ, z_matrix(z11, 1e-4 * z21, z21, z22))

    s = 2j * np.pi * BAND_HZ
    exact = 1.2e13 * (s + 2 * np.pi * 1e9) / ((s - pole) * (s - np.conj(pole)))
    fitted = block.fit.z(BAND_HZ)[:, 1, 0]
    assert np.abs(20 * np.log10(np.abs(fitted / exact))).max() < 0.1
    with pytest.raises(ModelError, match="fitted from"):
        block.fit.z(9e9)


def test_scattered_response_fails_the_fit():
    scatter = 1 + 0.02 * np.random.default_rng(1).standard_normal(FREQUENCY_HZ.size)
    with pytest.raises(ModelError, match="poor rational fit"):
        Block.from_data("input", FREQUENCY_HZ, tee(30, 150 * scatter, 0))


def test_cascade_gain_equals_hand_formula():
    # series 30 and shunt 150, then shunts of 400 and 1000, into the mixer load
    parts = (("input", tee(30, 150, 0)), ("core", tee(0, 400, 0)), ("follower", tee(0, 1000, 0)))
    blocks = [Block.from_data(name, FREQUENCY_HZ, z) for name, z in parts]
    shunt = 1 / (1 / 150 + 1 / 400 + 1 / 1000 + 1 / load_impedance(BAND_HZ))
    hand_db = 20 * np.log10(np.abs(2 * shunt / (100 + 30 + shunt)))
    assert np.allclose(Lna(*blocks).gain_db(BAND_HZ), hand_db, atol=1e-3)


# =============================================================================
# Noise
# =============================================================================

def test_matched_attenuator_noise_figure_is_its_loss():
    first, second = (Block.from_data(f"pad_{loss}", FREQUENCY_HZ, tee(*attenuator(loss)),
                                     tee_noise(*attenuator(loss))) for loss in (6, 4))
    for frequency in NOISE_HZ:
        figure_db = 10 * np.log10(noise_factor(first.correlation(frequency)))
        assert figure_db == pytest.approx(6, abs=1e-3)

        # Friis, with the first pad's available gain 1 / L1
        chains = [first.chain(frequency)[0], second.chain(frequency)[0]]
        correlations = [first.correlation(frequency), second.correlation(frequency)]
        total = cascade_noise(chains, correlations)
        friis = 10 ** 0.6 + (10 ** 0.4 - 1) * 10 ** 0.6
        assert noise_factor(total) == pytest.approx(friis, rel=1e-4)


# =============================================================================
# Compression
# =============================================================================

def test_tanh_stage_p1db_is_recovered():
    compression = Compression(*tanh_levels(3.0, 0.3), "core")
    error_db = 20 * np.log10(compression.p1db_input_v() / tanh_p1db_v(3.0, 0.3))
    assert abs(error_db) < 0.2

    # levels that stop at a third of the 1 dB point
    levels = np.geomspace(0.02, 0.3, 5) * tanh_p1db_v(3.0, 0.3)
    with pytest.raises(ModelError, match="beyond 2 x"):
        Compression(levels, tanh_stage(levels, 3.0, 0.3), "core").p1db_input_v()


def test_cascaded_p1db_of_two_tanh_stages():
    # shunt 100 input, core gm 40 mS into 200 ohm, follower of 0.9 into 50 ohm
    blocks = (Block.from_data("input", FREQUENCY_HZ, tee(0, 100, 0)),
              Block.from_data("core", FREQUENCY_HZ, transconductor(1e3, 0.04, 200),
                              levels=tanh_levels(3.0, 0.3)),
              Block.from_data("follower", FREQUENCY_HZ, transconductor(1e4, 0.9 / 50, 50),
                              levels=tanh_levels(1.0, 0.6)))
    lna = Lna(*blocks)

    load = load_impedance(4e9)
    gate = (1 / (1 / 100 + 1 / 1e3)) / (100 + 1 / (1 / 100 + 1 / 1e3))
    core = 0.04 / (1 / 200 + 1 / 1e4)

    def compressed(source_v):
        gate_v = gate * source_v
        core_v = core * gate_v * tanh_factor(gate_v, 3.0, 0.3)
        return tanh_factor(gate_v, 3.0, 0.3) * tanh_factor(core_v, 1.0, 0.6) - 10 ** (-1 / 20)

    source_v = brentq(compressed, 1e-4, 1.0)
    exact_dbm = 10 * np.log10(source_v ** 2 / 800 / 1e-3)
    assert lna.p1db_dbm() == pytest.approx(exact_dbm, abs=0.2)

    small_db = lna.gain_db(4e9)[0]
    hand_db = 20 * np.log10(2 * gate * core * abs(0.9 * load / (load + 50)))
    assert small_db == pytest.approx(hand_db, abs=1e-3)
    assert lna.gain_at_power_db(lna.p1db_dbm())[0] == pytest.approx(small_db - 1, abs=1e-6)
    with pytest.raises(ModelError, match="core: input power beyond"):
        lna.gain_at_power_db(20.0)


# =============================================================================
# Block run files
# =============================================================================

def write_runs(folder):
    """Every block a 3 dB pad, and the active ones with tanh levels."""
    z = tee(*attenuator(3))
    z_columns = [FREQUENCY_HZ] + [part(z[:, row, column]) for row in range(2)
                                  for column in range(2) for part in (np.real, np.imag)]
    frequency_hz, termination, zs, out = tee_noise(*attenuator(3))
    for name in ("input", "core_high", "core_low", "follower"):
        np.savetxt(folder / f"{name}_z.csv", np.column_stack(z_columns), delimiter=",",
                   comments="", header="frequency_hz,z11_re,z11_im,z12_re,z12_im,"
                                       "z21_re,z21_im,z22_re,z22_im")
        lines = ["frequency_hz,termination,zs_re,zs_im,out_psd_v2hz"]
        lines += [",".join([repr(float(f)), kind, repr(source.real.item()),
                            repr(source.imag.item()), repr(float(psd))])
                  for f, kind, source, psd in zip(frequency_hz, termination, zs, out)]
        (folder / f"{name}_noise.csv").write_text("\n".join(lines) + "\n")
        if name != "input":
            np.savetxt(folder / f"{name}_levels.csv", np.column_stack(tanh_levels(1.0, 0.5)),
                       delimiter=",", comments="", header="input_v,output_v")


def test_runs_of_three_pads_give_their_total_loss(tmp_path):
    write_runs(tmp_path)
    lna = Lna.from_runs(tmp_path, "low")
    assert lna.nf_db(NOISE_HZ) == pytest.approx([9, 9, 9], abs=1e-3)
    with pytest.raises(ModelError, match="no noise runs at 4.5 GHz"):
        lna.nf_db(4.5e9)


def edit_rows(text, change):
    rows = [line.split(",") for line in text.splitlines()]
    return "\n".join(",".join(row) for row in change(rows)) + "\n"


def set_cell(file, line, column, value):
    def change(rows):
        rows[line - 1][column] = value
        return rows
    return file, lambda text: edit_rows(text, change)


def drop_rows(file, keep):
    return file, lambda text: edit_rows(text, lambda rows: [row for row in rows if keep(row)])


def first_lines(file, count):
    return file, lambda text: "\n".join(text.splitlines()[:count]) + "\n"


def weak_open(rows):
    # a hundredth of the open-input noise leaves |Svi|^2 above Sv Si
    return [row[:4] + [repr(float(row[4]) / 100)] if row[1] == "open" else row for row in rows]


@pytest.mark.parametrize("file, edit, message", [
    ("core_high_levels.csv", None, "core_high_levels.csv: file is missing"),
    (*drop_rows("input_z.csv", lambda row: False), "input_z.csv: file is empty"),
    ("input_z.csv", lambda text: text.replace(",z21_im", "", 1), "column z21_im is missing"),
    ("input_z.csv", lambda text: text.replace("z22_im", "z22_im,z33_re", 1),
     "unexpected column z33_re"),
    (*set_cell("follower_noise.csv", 2, 4, "abc"),
     "follower_noise.csv line 2: out_psd_v2hz value 'abc' is not a number"),
    (*set_cell("input_z.csv", 3, 5, "nan"),
     "input_z.csv line 3: z21_re value 'nan' is not finite"),
    (*first_lines("input_z.csv", 6), "input_z.csv: 5 Z points, fewer than 10"),
    (*drop_rows("core_high_noise.csv", lambda row: row[:2] != ["4000000000.0", "reactance"]),
     "core_high_noise.csv: termination reactance missing at 4 GHz"),
    (*set_cell("input_noise.csv", 2, 4, "-1e-18"), "input_noise.csv: negative noise PSD"),
    ("input_noise.csv", lambda text: edit_rows(text, weak_open), "not positive semi-definite"),
    (*first_lines("core_high_levels.csv", 3),
     "core_high_levels.csv: 2 levels, fewer than 3"),
    (*set_cell("follower_levels.csv", 3, 0, "1e-3"),
     "follower_levels.csv: input levels must increase"),
])
def test_garbled_runs_fail(tmp_path, file, edit, message):
    write_runs(tmp_path)
    path = tmp_path / file
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    with pytest.raises(ModelError, match=message):
        Lna.from_runs(tmp_path, "high")
