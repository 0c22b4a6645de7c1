# =============================================================================
# test_rf.py  Flatness, S11 and stability reader tests
# =============================================================================
import numpy as np
import pytest
import skrf

from tickpulse.rf import (ReadError, flatness_db, mixed_mode, rollett, stability,
                          worst_s11_db, write_mixed_mode)

FREQUENCY = skrf.Frequency(0.1, 20, 200, unit="GHz")


def two_port(s11, s21, s12, s22, frequency=FREQUENCY):
    s = np.zeros((frequency.npoints, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=frequency, s=s, z0=50)


# Flatness

def test_flatness_of_a_ripple():
    frequency = np.linspace(2e9, 6e9, 401)
    gain = 13 + 0.8 * np.sin(2 * np.pi * frequency / 1e9)
    assert flatness_db(frequency, gain) == pytest.approx(0.8, abs=0.01)


def test_flatness_ignores_out_of_band_peaks():
    frequency = np.linspace(2e9, 6e9, 401)
    gain = np.where(frequency > 5e9, 20.0, 13.0)
    gain[(frequency >= 3.1e9) & (frequency < 4e9)] = 12.0
    assert flatness_db(frequency, gain) == pytest.approx(0.5)


def test_flatness_band_not_covered_fails():
    frequency = np.linspace(3.5e9, 6e9, 101)
    with pytest.raises(ReadError):
        flatness_db(frequency, np.full(101, 13.0))


def test_flatness_garbled_input_fails():
    frequency = np.linspace(2e9, 6e9, 11)
    with pytest.raises(ReadError):
        flatness_db(frequency, np.full(10, 13.0))
    gain = np.full(11, 13.0)
    gain[5] = np.nan
    with pytest.raises(ReadError):
        flatness_db(frequency, gain)


# S11

def test_worst_s11_in_band():
    f = FREQUENCY.f
    s11 = np.where((f > 4e9) & (f < 4.3e9), 0.5, 0.1)
    network = two_port(s11, 3.0, 0.01, 0.2)
    assert worst_s11_db(network) == pytest.approx(20 * np.log10(0.5), abs=1e-6)


def test_worst_s11_out_of_band_ignored():
    f = FREQUENCY.f
    s11 = np.where(f > 10e9, 0.9, 0.1)
    assert worst_s11_db(two_port(s11, 3.0, 0.01, 0.2)) == pytest.approx(-20.0)


def test_s11_needs_two_port():
    with pytest.raises(ReadError):
        worst_s11_db(skrf.Network(frequency=FREQUENCY, s=np.zeros((200, 1, 1)), z0=50))


# Stability

def test_rollett_of_a_matched_amplifier():
    # matched, S12 S21 = 0.1: K = (1 + 0.01) / 0.2
    k, delta = rollett(two_port(0, 3.0, 1 / 30, 0))
    assert np.allclose(k, 5.05)
    assert np.allclose(delta, 0.1)


def test_rollett_known_unstable_case():
    # S11 = S22 = 0.9, S21 = 2, S12 = 0.2: Delta = 0.81 - 0.4 = 0.41,
    # K = (1 - 0.81 - 0.81 + 0.1681) / 0.8 = -0.564875
    k, delta = rollett(two_port(0.9, 2.0, 0.2, 0.9))
    assert np.allclose(k, -0.564875)
    assert np.allclose(delta, 0.41)


def test_stability_takes_worst_of_networks_in_either_order():
    good = two_port(0, 3.0, 1 / 30, 0)
    bad = two_port(0.9, 2.0, 0.2, 0.9)
    for networks in ([good, bad], [bad, good]):
        k, delta = stability(networks)
        assert k == pytest.approx(-0.564875)
        assert delta == pytest.approx(0.41)


def test_stability_dip_inside_band_found():
    f = FREQUENCY.f
    s12 = np.where(np.abs(f - 7e9) < 0.2e9, 0.3, 1 / 30)
    k, _ = stability([two_port(0, 3.0, s12, 0)])
    assert k == pytest.approx(1.81 / 1.8)


def test_stability_band_not_covered_fails():
    frequency = skrf.Frequency(1, 10, 50, unit="GHz")
    with pytest.raises(ReadError):
        stability([two_port(0, 3.0, 0.01, 0, frequency)])


def test_stability_without_reverse_path_fails():
    with pytest.raises(ReadError):
        rollett(two_port(0, 3.0, 0, 0))


# Mixed mode

def balanced_four_port(s_dd21, s_cc21):
    """A four-port whose modes are known: ports p_in, n_in, p_out, n_out."""
    npoints = FREQUENCY.npoints
    s = np.zeros((npoints, 4, 4), dtype=complex)
    # single-ended from mixed mode: p to p is the mean of the modes, p to n half their difference
    same, cross = (s_dd21 + s_cc21) / 2, (s_cc21 - s_dd21) / 2
    s[:, 2, 0] = s[:, 3, 1] = same
    s[:, 3, 0] = s[:, 2, 1] = cross
    return skrf.Network(frequency=FREQUENCY, s=s, z0=50)


def test_mixed_mode_separates_differential_and_common():
    differential, common = mixed_mode(balanced_four_port(2.0, -0.5))
    assert np.allclose(differential.s[:, 1, 0], 2.0)
    assert np.allclose(common.s[:, 1, 0], -0.5)
    assert np.allclose(differential.z0, 100)
    assert np.allclose(common.z0, 25)


def test_mixed_mode_needs_four_ports():
    with pytest.raises(ReadError):
        mixed_mode(two_port(0, 3.0, 0.01, 0))


# Touchstone

def test_mixed_mode_touchstone_reads_back(tmp_path):
    rng = np.random.default_rng(7)
    frequency = skrf.Frequency(1, 5, 9, unit="GHz")
    s = 0.2 * (rng.normal(size=(9, 4, 4)) + 1j * rng.normal(size=(9, 4, 4)))
    network = skrf.Network(frequency=frequency, s=s, z0=[50, 50, 100, 100])
    path = write_mixed_mode(network, tmp_path / "lna_high", "high range")
    back = skrf.Network(str(path))

    expected = network.copy()
    expected.se2gmm(p=2)
    assert back.nports == 4
    assert np.allclose(back.f, network.f)
    assert np.allclose(back.z0[0], [100, 200, 25, 50])
    assert np.allclose(back.s, expected.s, atol=1e-9)
    # the differential through term is the one a receiver designer reads
    assert np.allclose(back.s[:, 1, 0], mixed_mode(network)[0].s[:, 1, 0], atol=1e-9)
    assert "differential input" in back.comments


def test_touchstone_of_a_two_port_fails(tmp_path):
    with pytest.raises(ReadError):
        write_mixed_mode(two_port(0.1, 2, 0.01, 0.1), tmp_path / "x", "two-port")
