# =============================================================================
# test_noise.py  Noise split, summary reader and device placement tests
# =============================================================================
import math

import pytest

from tickpulse.netlist import elements, instance
from tickpulse.noise import NoiseError, generators, place, split

RULES = [("source", r"^rsrc"), ("m1", r"\.xm1\."), ("other", r"^rtrim")]

# 3, 4 and 12 nV/sqrt(Hz) give 13 nV/sqrt(Hz) in power: 9, 16 and 144 of 169
DENSITIES = {"rsrcp_thermal":                3e-9,
             "n.xlna.xm1.nsg13_lv_nmos_idid": 4e-9,
             "n.xlna.xm1.nsg13_lv_nmos_igig": 12e-9}
TOTAL = 13e-9


# Split

def test_known_split():
    shares = split(DENSITIES, RULES, TOTAL)
    assert shares["source"] == pytest.approx(9 / 169, rel=1e-9)
    assert shares["m1"] == pytest.approx(160 / 169, rel=1e-9)
    assert shares["other"] == 0
    assert list(shares) == ["source", "m1", "other"]


def test_split_follows_the_names():
    swapped = {"rsrcp_thermal":                12e-9,
               "n.xlna.xm1.nsg13_lv_nmos_idid": 4e-9,
               "n.xlna.xm1.nsg13_lv_nmos_igig": 3e-9}
    shares = split(swapped, RULES, TOTAL)
    assert shares["source"] == pytest.approx(144 / 169, rel=1e-9)
    assert shares["m1"] == pytest.approx(25 / 169, rel=1e-9)


def test_first_rule_wins():
    rules = [("m1", r"idid"), ("source", r"^n\.")]
    shares = split(DENSITIES, rules + [("other", r"^rsrc")], TOTAL)
    assert shares["m1"] == pytest.approx(16 / 169, rel=1e-9)
    assert shares["source"] == pytest.approx(144 / 169, rel=1e-9)
    shares = split(DENSITIES, rules[::-1] + [("other", r"^rsrc")], TOTAL)
    assert shares["source"] == pytest.approx(160 / 169, rel=1e-9)
    assert shares["m1"] == 0


def test_group_with_several_rules_adds_them():
    rules = [("device", r"idid"), ("source", r"^rsrc"), ("device", r"igig")]
    shares = split(DENSITIES, rules, TOTAL)
    assert list(shares) == ["device", "source"]
    assert shares["device"] == pytest.approx(160 / 169, rel=1e-9)


def test_unplaced_generator_fails():
    densities = dict(DENSITIES, **{"r.xlna.xload.rloss_thermal": 0.0})
    with pytest.raises(NoiseError, match="xload"):
        split(densities, RULES, TOTAL)


def test_total_not_reproduced_fails():
    with pytest.raises(NoiseError, match="the total is"):
        split(DENSITIES, RULES, 2 * TOTAL)
    with pytest.raises(NoiseError, match="the total is"):
        split(DENSITIES, RULES, TOTAL * math.sqrt(1.002))


def test_total_within_tolerance_passes():
    shares = split(DENSITIES, RULES, TOTAL * math.sqrt(1.0005))
    assert sum(shares.values()) == pytest.approx(1 / 1.0005, rel=1e-9)


@pytest.mark.parametrize("value", [None, "abc", float("nan"), float("inf"), -1e-9])
def test_garbled_density_fails(value):
    densities = dict(DENSITIES, rsrcp_thermal=value)
    with pytest.raises(NoiseError, match="rsrcp_thermal"):
        split(densities, RULES, TOTAL)


@pytest.mark.parametrize("total", [None, "x", 0.0, float("nan")])
def test_garbled_total_fails(total):
    with pytest.raises(NoiseError):
        split(DENSITIES, RULES, total)


def test_empty_input_fails():
    with pytest.raises(NoiseError, match="no generators"):
        split({}, RULES, TOTAL)
    with pytest.raises(NoiseError, match="no rules"):
        split(DENSITIES, [], TOTAL)


# Summary reader

SUMMARY = {"frequency":                             4e9,
           "inoise_spectrum":                       2e-9,
           "onoise_spectrum":                       5e-9,
           "onoise_rfloat1":                        3e-9,
           "onoise_rfloat1_thermal":                3e-9,
           "onoise_rfloat1_1overf":                 0.0,
           "onoise_rfloat10":                       0.0,
           "onoise_rfloat10_thermal":               0.0,
           "onoise_n.xcore.x5.nsg13_lv_nmos":       4e-9,
           "onoise_n.xcore.x5.nsg13_lv_nmos_idid":  2.4e-9,
           "onoise_n.xcore.x5.nsg13_lv_nmos_igig":  3.2e-9,
           "onoise_n.xcore.x118.nr1":               0.0,
           "onoise_n.xcore.x118.nr1_body thermal noise": 0.0}


def test_summary_drops_device_totals():
    parts, total = generators(SUMMARY)
    assert total == 5e-9
    assert sorted(parts) == ["n.xcore.x118.nr1_body thermal noise",
                             "n.xcore.x5.nsg13_lv_nmos_idid", "n.xcore.x5.nsg13_lv_nmos_igig",
                             "rfloat10_thermal", "rfloat1_1overf", "rfloat1_thermal"]
    assert sum(value ** 2 for value in parts.values()) == pytest.approx(total ** 2, rel=1e-9)


def test_summary_total_off_its_generators_fails():
    summary = dict(SUMMARY, **{"onoise_n.xcore.x5.nsg13_lv_nmos": 8e-9})
    with pytest.raises(NoiseError, match="x5"):
        generators(summary)


def test_summary_total_of_a_neighbour_is_not_mixed_in():
    # rfloat10's generator must not count under rfloat1
    summary = dict(SUMMARY, onoise_rfloat10=1e-9, onoise_rfloat10_thermal=1e-9)
    parts, _ = generators(summary)
    assert parts["rfloat10_thermal"] == 1e-9


def test_summary_without_total_fails():
    summary = {name: value for name, value in SUMMARY.items() if name != "onoise_spectrum"}
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        generators(summary)


def test_summary_without_generators_fails():
    with pytest.raises(NoiseError, match="summary"):
        generators({"frequency": 4e9, "onoise_spectrum": 5e-9})


def test_summary_garbled_value_fails():
    with pytest.raises(NoiseError, match="rfloat1_thermal"):
        generators(dict(SUMMARY, onoise_rfloat1_thermal="n/a"))


# Placement by model and nets

MODELS = {"sg13_lv_nmos": 4, "rhigh": 3, "cap_cmim": 2}
TABLE = [("m1",        "sg13_lv_nmos", ("drain[pn]", "gate[pn]", "vss")),
         ("m2",        "sg13_lv_nmos", ("out[pn]", "vcas", "drain[pn]")),
         ("gate_feed", "rhigh",        ("vbias", "gate[pn]")),
         ("input",     "rhigh",        ("in[pn]", "vss")),
         ("other",     "r",            ("net_.*", "0"))]

CORE = """
.subckt lna_core inp outp vbias vcas vss
X3 drainp gatep vss vss sg13_lv_nmos w=3.2u l=0.13u m=114
X5 outp vcas drainp drainp sg13_lv_nmos w=4u l=0.13u m=108
X202 gatep vbias vss rhigh l=10u w=0.5u
X567 inp vss vss rhigh l=1u w=0.5u
Rfloat0 net_100_92_16_7 0 1e15
.ends
"""


def test_places_by_model_and_nets():
    devices = elements(CORE, "lna_core", MODELS)
    assert place(devices, TABLE) == {"x3": "m1", "x5": "m2", "x202": "gate_feed",
                                     "x567": "input", "rfloat0": "other"}


def test_mos_terminals_are_not_swapped():
    device = instance("X9 gatep drainp vss vss sg13_lv_nmos w=1u", MODELS)
    with pytest.raises(NoiseError, match="X9"):
        place([device], TABLE)


def test_unplaced_device_fails():
    device = instance("X7 outp vss vss rhigh w=1u l=1u", MODELS)
    with pytest.raises(NoiseError, match="X7"):
        place([device], TABLE)


def test_first_row_wins():
    device = instance("X1 drainp gatep vss vss sg13_lv_nmos w=1u", MODELS)
    assert place([device], TABLE)["x1"] == "m1"
    assert place([device], [("other", "sg13_lv_nmos", (".*",))] + TABLE)["x1"] == "other"
