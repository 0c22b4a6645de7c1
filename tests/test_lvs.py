# =============================================================================
# test_lvs.py  Schematic copy, dummy filter and LVS result reader
# =============================================================================
import sys
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from lvs import LvsError, drop_shorted, mismatches, read_lvsdb, schematic_copy  # noqa: E402

CORE = """\
* core  test deck
.subckt lna_core a b vdd vss
xm1   a    b    vss  vss   sg13_lv_nmos  w=4u  l=0.13u  ng=2
xr1   a    vdd  vss        rhigh         w=0.5u
+                                        l=1u
xc1   b    vss             cap_cmim      w=10u  l=10u
xiso  a    vdd  vss        isolbox       w=20u  l=16u
xwire b    vss             cparasitic    c=5f
.ends lna_core
"""

EXTRACTED = """\
* Extracted by KLayout
.SUBCKT lna_core a b vdd vss
M$1 a b vss vss sg13_lv_nmos L=0.13u W=4u AS=1p AD=1p PS=6u
+ PD=6u rfmode=0
M$2 vss vss vss vss sg13_lv_nmos L=0.13u W=8u AS=1p AD=1p PS=6u
+ PD=6u rfmode=0
M$3 vss b vss vss sg13_lv_nmos L=0.13u W=2u AS=1p AD=1p PS=6u
+ PD=6u rfmode=0
R$4 a vdd vss rhigh w=0.5u l=1u ps=0u b=0 m=1
.ENDS lna_core
"""

INVERTERS = """\
.subckt top in out vdd vss
M1 mid in vss vss nmos w=1u l=0.13u
M2 mid in vdd vdd pmos w=2u l=0.13u
M3 out mid vss vss nmos w=1u l=0.13u
M4 out mid vdd vdd pmos w=2u l=0.13u
.ends top
"""


# -----------------------------------------------------------------------------
# Schematic copy
# -----------------------------------------------------------------------------
def test_copy_writes_element_letters_and_drops_isolbox():
    text, kept, dropped = schematic_copy(CORE)
    lines = text.splitlines()
    assert lines[0].startswith("* lna_core")
    assert "Mxm1 a b vss vss sg13_lv_nmos w=4u l=0.13u ng=2" in lines
    assert "Rxr1 a vdd vss rhigh w=0.5u l=1u" in lines
    assert "Cxc1 b vss cap_cmim w=10u l=10u" in lines
    assert [device["name"] for device in kept] == ["xm1", "xr1", "xc1"]
    assert sorted(device["model"] for device in dropped) == ["cparasitic", "isolbox"]
    assert any(line.startswith("* dropped isolbox (xiso)") for line in lines)
    assert not any("xiso" in line or "xwire" in line for line in lines if not line.startswith("*"))


def test_copy_of_the_core():
    text, kept, dropped = schematic_copy((ROOT / "cells" / "lna_core.spice").read_text())
    assert len(kept) == 43
    assert {device["model"] for device in dropped} == {"isolbox", "cparasitic"}
    assert [device["name"] for device in dropped if device["model"] == "isolbox"] == ["xiso2p", "xiso2n"]


@pytest.mark.parametrize("deck", [
    CORE.replace("cap_cmim", "cap_mystery"),
    CORE.replace("xc1   b    vss  ", "xc1   b  "),
    CORE.replace(".ends lna_core\n", ""),
    CORE.replace(".subckt lna_core", ".subckt other"),
    "+ w=1u\n" + CORE,
    "",
])
def test_copy_refuses_garbled_decks(deck):
    with pytest.raises(LvsError):
        schematic_copy(deck)


# -----------------------------------------------------------------------------
# Shorted layout devices
# -----------------------------------------------------------------------------
def test_only_fully_shorted_devices_are_dropped():
    text, shorted = drop_shorted(EXTRACTED)
    assert [(device["name"], device["w"], device["net"]) for device in shorted] == [("M$2", "8u", "vss")]
    assert "M$1 a b vss vss" in text and "M$3 vss b vss vss" in text
    assert "M$2" not in text and "PD=6u rfmode=0" in text


def test_filter_refuses_a_netlist_without_subcircuit():
    with pytest.raises(LvsError):
        drop_shorted("M$1 a a a a sg13_lv_nmos W=1u\n")
    with pytest.raises(LvsError):
        drop_shorted(".SUBCKT x a\nM$1 a a\n.ENDS x\n")


# -----------------------------------------------------------------------------
# Comparison result
# -----------------------------------------------------------------------------
# The plain reader's MOS class compares no parameter, so W is compared here
# as the kit deck compares it. The netlists are returned to keep them alive
# while the cross-reference is read.
def xref_of(tmp_path, layout_text, schematic_text):
    netlists = []
    for name, text in (("layout", layout_text), ("schematic", schematic_text)):
        path = tmp_path / f"{name}.cir"
        path.write_text(text)
        netlist = db.Netlist()
        netlist.read(str(path), db.NetlistSpiceReader())
        for device_class in netlist.each_device_class():
            device_class.equal_parameters = db.EqualDeviceParameters(device_class.parameter_id("W"), 0.0, 1e-3)
        netlists.append(netlist)
    xref = db.NetlistCrossReference()
    db.NetlistComparer().compare(netlists[0], netlists[1], xref)
    return xref, netlists


def test_matching_netlists_give_no_mismatch(tmp_path):
    xref, _ = xref_of(tmp_path, INVERTERS, INVERTERS)
    assert mismatches(xref) == []


def test_miswired_device_is_reported(tmp_path):
    xref, _ = xref_of(tmp_path, INVERTERS, INVERTERS.replace("M3 out mid", "M3 out in"))
    found = mismatches(xref)
    assert ("device NMOS", "3", "3", "Mismatch") in found
    assert ("net", "MID", "MID", "Mismatch") in found


def test_width_change_is_reported(tmp_path):
    xref, _ = xref_of(tmp_path, INVERTERS, INVERTERS.replace("M4 out mid vdd vdd pmos w=2u",
                                                             "M4 out mid vdd vdd pmos w=3u"))
    assert ("device PMOS", "4", "4", "MatchWithWarning W 2/3") in mismatches(xref)


def test_missing_or_garbled_database_fails(tmp_path):
    with pytest.raises(LvsError):
        read_lvsdb(tmp_path / "absent.lvsdb")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n W(lna_core\n")
    with pytest.raises(LvsError):
        read_lvsdb(garbled)
