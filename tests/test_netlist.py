# =============================================================================
# test_netlist.py  Netlist reader and transistor lookup tests
# =============================================================================
import pytest

from tickpulse.netlist import (Device, NetlistError, elements, instance, logical_lines, number, ports,
                               transistors)

SCHEMATIC = """
* core
.subckt lna_core inp outp vss vdd
xm1p    drainp gatep vss vss sg13_lv_nmos w=192u l=0.13u ng=48   $ input device
xm2p    outp   vcas  drainp drainp
+       sg13_lv_nmos w=288u l=0.13u ng=64
xmblp   outp vbleed vdd vdd sg13_lv_pmos w=144u l=0.26u ng=72
xrlp    outp ldp vss rsil w=4u l=58u
.ends lna_core
.subckt other a b
xm1p drainp gatep vss vss sg13_lv_nmos w=1u l=0.13u
.ends other
"""

# extraction: renumbered, split into fingers, spaces around '='
EXTRACTED = """
.subckt lna_core inp outp vss vdd
X0 drainp gatep vss vss sg13_lv_nmos w = 96u l = 0.13u ng=24
X1 outp vcas drainp drainp sg13_lv_nmos w=288u l=0.13u
X2 drainp gatep vss vss sg13_lv_nmos w=96u l=0.13u ng=24
.ends
"""


def test_finds_by_nets_and_model():
    assert transistors(SCHEMATIC, "lna_core", "sg13_lv_nmos", d="drainp", g="gatep") == ["xm1p"]
    assert transistors(SCHEMATIC, "lna_core", "sg13_lv_pmos", d="outp", g="vbleed") == ["xmblp"]


def test_continuation_line_is_joined():
    assert transistors(SCHEMATIC, "lna_core", "sg13_lv_nmos", d="outp", s="drainp") == ["xm2p"]


def test_split_extraction_gives_every_part():
    assert transistors(EXTRACTED, "lna_core", "sg13_lv_nmos", d="drainp", g="gatep") == ["x0", "x2"]


def test_other_subcircuit_is_not_searched():
    with pytest.raises(NetlistError):
        transistors(SCHEMATIC, "lna_core", "sg13_lv_nmos", d="drainp", g="vcas")


def test_model_must_match():
    with pytest.raises(NetlistError, match="sg13_lv_pmos"):
        transistors(SCHEMATIC, "lna_core", "sg13_lv_pmos", d="drainp", g="gatep")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="lna_bias"):
        transistors(SCHEMATIC, "lna_bias", "sg13_lv_nmos", d="drainp")


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        transistors(".subckt lna_core a\nxm1 a a a a sg13_lv_nmos w=1u\n", "lna_core",
                    "sg13_lv_nmos", d="a")


def test_unknown_terminal_fails():
    with pytest.raises(NetlistError, match="unknown terminals"):
        transistors(SCHEMATIC, "lna_core", "sg13_lv_nmos", drain="drainp")


def test_ports_join_continuation_lines():
    text = ".subckt lna_core inp outp\n+ vdd vss w=1u\nxr inp outp vss rsil\n.ends\n"
    assert ports(text, "lna_core") == ["inp", "outp", "vdd", "vss"]


def test_ports_of_a_missing_subcircuit_fail():
    with pytest.raises(NetlistError, match="no subcircuit lna_bias"):
        ports(SCHEMATIC, "lna_bias")


# -----------------------------------------------------------------------------
# Lines, numbers and instances
# -----------------------------------------------------------------------------
def test_comments_go_and_continuations_join():
    text = "* title\nxr a b vss  $ load\n* note\n+ rsil ; kit\n+ w=4u\n\nxc a b cap_cmim\n"
    assert [line.split() for line in logical_lines(text)] == [["xr", "a", "b", "vss", "rsil", "w=4u"],
                                                              ["xc", "a", "b", "cap_cmim"]]


@pytest.mark.parametrize("suffix, scale", [("t", 1e12), ("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0),
                                           ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12),
                                           ("f", 1e-15), ("a", 1e-18)])
def test_every_suffix_in_either_case(suffix, scale):
    for text in (f"2.5{suffix}", f"2.5{suffix.upper()}", f"2.5{suffix.capitalize()}"):
        assert number(text) == pytest.approx(2.5 * scale, rel=1e-12)


@pytest.mark.parametrize("text, expected", [("1e-6", 1e-6), ("-3", -3.0), ("+.5u", 0.5e-6), ("4.", 4.0),
                                            ("1.2E3k", 1.2e6), (" 7p ", 7e-12)])
def test_plain_and_exponent_numbers(text, expected):
    assert number(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["seven", "2.5um", "", " ", "1..2", "1e", "e3", "meg", "1 k", "--1", "1x",
                                  "1mil", "inf", "nan", "0x10"])
def test_garbled_numbers_fail(text):
    with pytest.raises(NetlistError, match="cannot read the value"):
        number(text)


MODELS = {"sg13_lv_nmos": 4, "rsil": 3}


def test_instance_fields():
    device = instance("XM1 drainp gatep vss vss SG13_LV_NMOS w = 3.2u l=0.13u M=122 as=0.608p", MODELS)
    assert device == Device("XM1", ["drainp", "gatep", "vss", "vss"], "sg13_lv_nmos",
                            [("w", "3.2u"), ("l", "0.13u"), ("m", "122"), ("as", "0.608p")])
    assert device.param("l") == "0.13u" and device.param("ad") is None
    assert device.count == 122 and device.whole("ng") == 1
    assert device.line(2) == "XM1 drainp gatep vss vss sg13_lv_nmos w=3.2u l=0.13u as=0.608p m=2"
    assert instance("xr outp ldp vss rsil", MODELS).params == []


@pytest.mark.parametrize("line, message", [
    ("xm1 drainp gatep vss sg13_lv_nmos w=1u", "3 nodes, sg13_lv_nmos has 4"),
    ("xr outp ldp vss rppd w=1u", "unknown model 'rppd'"),
    ("xr outp ldp vss rsil w=", "cannot read 'w='"),
    ("xr outp ldp vss rsil w=4um", "cannot read the value '4um'"),
    ("xr outp ldp vss rsil w=4u m=1.5", "m=1.5 is no whole count"),
    ("xm1 d g s b sg13_lv_nmos ng=0", "ng=0 is no whole count"),
    ("xr w=4u outp ldp vss rsil", "cannot read the instance"),
    ("xr", "cannot read the instance"),
])
def test_garbled_instances_fail(line, message):
    with pytest.raises(NetlistError, match=message):
        instance(line, MODELS)


# -----------------------------------------------------------------------------
# Every device of a subcircuit
# -----------------------------------------------------------------------------
def test_elements_read_instances_and_plain_devices():
    text = (".subckt lna_core outp ldp vss\n"
            "xr outp ldp vss rsil w=4u l=32u\n"
            "Rfloat0 net_1 0 1e15\n"
            "Cw0 outp ldp 1.14e-14\n"
            ".ends\n")
    devices = elements(text, "lna_core", MODELS)
    assert devices == [Device("xr", ["outp", "ldp", "vss"], "rsil", [("w", "4u"), ("l", "32u")]),
                       Device("Rfloat0", ["net_1", "0"], "r", [("value", "1e15")]),
                       Device("Cw0", ["outp", "ldp"], "c", [("value", "1.14e-14")])]


@pytest.mark.parametrize("line, message", [
    ("r1 a b 1k noisy=0", "cannot read the device"),
    ("c1 a b", "cannot read the device"),
    ("v1 a 0 1", "cannot read the device"),
    ("r1 a b 1kohm", "cannot read the value"),
    ("xr outp ldp vss rppd w=1u", "unknown model"),
])
def test_elements_garbled_lines_fail(line, message):
    with pytest.raises(NetlistError, match=message):
        elements(f".subckt lna_core a b\n{line}\n.ends\n", "lna_core", MODELS)
