# =============================================================================
# test_bias.py  Operating point against settled state tests
# =============================================================================
import pytest

from tickpulse.bias import OperatingPointError, compare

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
