# =============================================================================
# test_bias.py  Operating point against settled state tests
# =============================================================================
import numpy as np
import pytest

from tickpulse.bias import OperatingPointError, compare, drift, pin_wave, sample, walk_ends

SETTLED = {"v(core)": 0.5200, "v(vcas)": 0.9000, "i(vsupply)": -0.0300}


def moved(**changes):
    state = dict(SETTLED)
    for node, value in changes.items():
        state[f"v({node})" if node != "supply" else "i(vsupply)"] = value
    return state


def test_equal_states_pass():
    differences, worst = compare(dict(SETTLED), dict(SETTLED))
    assert worst == 0.0
    assert set(differences) == set(SETTLED)


# The current allowance is 1% of the settled value, so its pair sits 0.5%
# inside and outside it, which holds in either order.
@pytest.mark.parametrize("order", ["op_first", "settled_first"])
@pytest.mark.parametrize("node, near, far, pattern, least", [
    ("core", 0.5200 + 0.0049, 0.5200 + 0.0051, "v\\(core\\)", 0.97),
    ("supply", -0.0300 * 1.0095, -0.0300 * 1.0105, "i\\(vsupply\\)", 0.9),
])
def test_within_and_beyond_each_tolerance(order, node, near, far, pattern, least):
    for value, fails in ((near, False), (far, True)):
        state = moved(**{node: value})
        pair = (state, SETTLED) if order == "op_first" else (SETTLED, state)
        if fails:
            with pytest.raises(OperatingPointError, match=pattern):
                compare(*pair)
        else:
            _, worst = compare(*pair)
            assert least < worst < 1.0


def test_current_is_not_judged_in_volts():
    # 0.3 mA off 30 mA is 1% exactly, far below 5 mV if read as volts
    with pytest.raises(OperatingPointError):
        compare(moved(supply=-0.0303 - 1e-6), SETTLED)


def test_false_point_of_the_first_cut_fails():
    with pytest.raises(OperatingPointError, match="0.2456 against 0.5224"):
        compare({"v(core)": 0.2456}, {"v(core)": 0.5224})


def test_missing_node_fails_either_side():
    short = dict(SETTLED)
    del short["v(vcas)"]
    with pytest.raises(OperatingPointError, match="v\\(vcas\\)"):
        compare(short, SETTLED)
    with pytest.raises(OperatingPointError, match="v\\(vcas\\)"):
        compare(SETTLED, short)


@pytest.mark.parametrize("bad", [float("nan"), None, "0.52"])
def test_garbled_value_fails(bad):
    with pytest.raises(OperatingPointError):
        compare(moved(core=bad), SETTLED)


def test_unknown_node_kind_fails():
    with pytest.raises(OperatingPointError, match="neither"):
        compare({"core": 0.5}, {"core": 0.5})


def test_empty_fails():
    with pytest.raises(OperatingPointError):
        compare({}, {})


# -----------------------------------------------------------------------------
# Walk through states
# -----------------------------------------------------------------------------
def test_holds_follow_the_ramp():
    assert walk_ends(3, 1e-6, 3e-6, 1.5e-6) == pytest.approx([4e-6, 5.5e-6, 7e-6])


@pytest.mark.parametrize("arguments", [(0, 1e-6, 3e-6, 1.5e-6), (2, 1e-6, 0.0, 1.5e-6),
                                       (2, -1e-6, 3e-6, 1.5e-6)])
def test_empty_or_negative_walk_fails(arguments):
    with pytest.raises(OperatingPointError):
        walk_ends(*arguments)


def test_pin_follows_the_ramp_then_steps_at_each_end():
    ends = [4e-6, 5.5e-6, 7e-6]
    wave = pin_wave([1.2, 0.0, 1.2], 1e-6, ends, 1e-10)
    expected = [(0, 0), (1e-6, 1.2), (4e-6, 1.2), (4e-6 + 1e-10, 0.0), (5.5e-6, 0.0), (5.5e-6 + 1e-10, 1.2)]
    assert np.asarray(wave) == pytest.approx(np.asarray(expected))
    # the last level holds to the end, and time never goes back
    times = [time for time, _ in wave]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("levels, edge", [([1.2, 0.0], 1e-10), ([1.2, 0.0, 1.2], 2e-6)])
def test_pin_wave_refuses_a_wrong_walk(levels, edge):
    with pytest.raises(OperatingPointError):
        pin_wave(levels, 1e-6, [4e-6, 5.5e-6, 7e-6], edge)


# Two states, each an exponential towards its level, 0.3 us time constant
TIME = np.linspace(0, 7e-6, 7001)
ENDS = [4e-6, 7e-6]


def settling(first, second, tau=0.3e-6, start=0.5, step_at=4e-6):
    value = first + (start - first) * np.exp(-TIME / tau)
    after = TIME > step_at
    value[after] = second + (first - second) * np.exp(-(TIME[after] - step_at) / tau)
    return value


def test_drift_is_the_spread_over_the_window():
    ramp = np.linspace(0, 7e-3, TIME.size)
    assert drift(TIME, ramp, 7e-6) == pytest.approx(0.1e-3)
    assert drift(TIME, ramp[::-1], 7e-6) == pytest.approx(0.1e-3)
    with pytest.raises(OperatingPointError, match="outside"):
        drift(TIME, ramp, 7.05e-6)


def test_settled_walk_gives_each_state_its_level():
    records = {"v(core)": settling(0.70, 0.72), "i(vsupply)": settling(-0.030, -0.031, start=0.0)}
    levels, worst = sample(TIME, records, ENDS)
    assert levels[0]["v(core)"] == pytest.approx(0.70, abs=1e-6)
    assert levels[1]["v(core)"] == pytest.approx(0.72, abs=1e-6)
    assert levels[1]["i(vsupply)"] == pytest.approx(-0.031, rel=1e-4)
    assert len(worst) == 2 and all(0 <= ratio < 0.01 for ratio in worst)


# A 0.3 us tail held 0.5 us still moves 2.8 mV in its last 0.1 us after a 20 mV
# step, and 0.12 mV held 1.5 us.
@pytest.mark.parametrize("hold, settled", [(0.5e-6, False), (1.5e-6, True)])
def test_a_state_held_too_briefly_fails(hold, settled):
    ends = [4e-6, 4e-6 + hold]
    records = {"v(core)": settling(0.70, 0.72)}
    if settled:
        _, worst = sample(TIME, records, ends)
        assert 0.1 < worst[1] < 0.4
    else:
        with pytest.raises(OperatingPointError, match="state 1 has not settled"):
            sample(TIME, records, ends)


def test_current_drift_is_judged_against_its_level():
    # 0.05 mA over 0.1 us is 0.17% of 30 mA, but only 0.05 mV if read as volts
    current = -0.030 - 5e-4 * TIME / 1e-6
    with pytest.raises(OperatingPointError, match="i\\(vsupply\\)"):
        sample(TIME, {"i(vsupply)": current}, [7e-6])
    assert sample(TIME, {"v(core)": 0.7 - 5e-4 * TIME / 1e-6}, [7e-6])[1][0] == pytest.approx(0.1)


@pytest.mark.parametrize("records", [{}, {"v(core)": np.full(TIME.size, np.nan)},
                                     {"v(core)": np.ones(10)}, {"core": np.ones(TIME.size)}])
def test_garbled_walk_fails(records):
    with pytest.raises(OperatingPointError):
        sample(TIME, records, ENDS)
