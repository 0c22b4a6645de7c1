# =============================================================================
# rf.py  Flatness, S11 and stability readers
# =============================================================================
"""Readers of the small-signal figures, on scikit-rf networks."""

import pathlib

import numpy as np
import skrf

BAND_HZ = (3.1e9, 4.9e9)
STABILITY_HZ = (0.1e9, 20e9)


class ReadError(ValueError):
    """The data cannot give the figure."""


def _band(frequency_hz, band_hz, least_points=3):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    low, high = band_hz
    inside = (frequency_hz >= low * (1 - 1e-9)) & (frequency_hz <= high * (1 + 1e-9))
    if frequency_hz.size == 0 or frequency_hz.min() > low * (1 + 1e-9) \
            or frequency_hz.max() < high * (1 - 1e-9):
        raise ReadError(f"data do not span {low / 1e9:g} to {high / 1e9:g} GHz")
    if inside.sum() < least_points:
        raise ReadError(f"fewer than {least_points} points in the band")
    return inside


def _finite(values, what):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ReadError(f"{what} has missing or non-finite values")
    return values


def flatness_db(frequency_hz, gain_db, band_hz=BAND_HZ):
    """Half of the gain's max minus min over the band, in dB."""
    gain_db = _finite(gain_db, "gain")
    if np.shape(gain_db) != np.shape(frequency_hz):
        raise ReadError("gain and frequency differ in length")
    inside = _band(frequency_hz, band_hz)
    band = gain_db[inside]
    return float((band.max() - band.min()) / 2)


def mixed_mode(network):
    """Differential and common-mode two-ports of a four-port.

    Ports are ordered input p, input n, output p, output n, as scikit-rf
    pairs them. Each mode's reference impedance follows from the
    single-ended one (twice for differential, half for common mode).
    """
    if not isinstance(network, skrf.Network) or network.nports != 4:
        raise ReadError("need a four-port network")
    _finite(network.s, "S-parameters")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    differential = skrf.Network(frequency=mixed.frequency, s=mixed.s[:, :2, :2],
                                z0=mixed.z0[:, :2])
    common = skrf.Network(frequency=mixed.frequency, s=mixed.s[:, 2:, 2:],
                          z0=mixed.z0[:, 2:])
    return differential, common


def worst_s11_db(network, band_hz=BAND_HZ):
    """Greatest |S11| over the band of a two-port, in dB."""
    if not isinstance(network, skrf.Network) or network.nports != 2:
        raise ReadError("need a two-port network")
    s11 = _finite(network.s[:, 0, 0], "S11")
    inside = _band(network.f, band_hz)
    return float(20 * np.log10(np.abs(s11[inside]).max()))


def rollett(network):
    """Rollett K and |Delta| at each frequency of a two-port."""
    if not isinstance(network, skrf.Network) or network.nports != 2:
        raise ReadError("need a two-port network")
    s = _finite(network.s, "S-parameters")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ReadError("S12 S21 is zero, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def stability(networks, band_hz=STABILITY_HZ):
    """Least K and greatest |Delta| over the band, worst over the networks."""
    if not networks:
        raise ReadError("no network to judge")
    least_k, most_delta = np.inf, -np.inf
    for network in networks:
        k, delta = rollett(network)
        inside = _band(network.f, band_hz)
        least_k = min(least_k, float(k[inside].min()))
        most_delta = max(most_delta, float(delta[inside].max()))
    return least_k, most_delta


def write_mixed_mode(network, path, title):
    """Write a four-port's mixed-mode S-parameters as Touchstone 2.0.

    Ports in the file are differential input, differential output,
    common-mode input and common-mode output, each with its own reference
    impedance. scikit-rf refuses to write a network that it marks as mixed
    mode, so the matrix goes out as a plain four-port with a port note.
    Returns the path written (Touchstone 2.0 files end in .ts).
    """
    if not isinstance(network, skrf.Network) or network.nports != 4:
        raise ReadError("need a four-port network")
    _finite(network.s, "S-parameters")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    note = (f"{title}\nPorts: 1 differential input, 2 differential output, "
            "3 common-mode input, 4 common-mode output")
    plain = skrf.Network(frequency=mixed.frequency, s=mixed.s, z0=mixed.z0, comments=note)
    path = pathlib.Path(path).with_suffix("")
    plain.write_touchstone(str(path), version="2.0", skrf_comment=False)
    return path.with_suffix(".ts")
