# =============================================================================
# test_netlist.py  Transistor lookup by nets tests
# =============================================================================
import pytest

from tickpulse.netlist import NetlistError, ports, transistors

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
