# =============================================================================
# test_rules.py  LU.b and wide-metal spacing measurement tests
# =============================================================================
import sys
import pathlib

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

from rules import (Layout, RulesError, latchup_violations, measure,  # noqa: E402
                   spacing_violations)

LAYER = {"activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "nbulay": (32, 0),
         "Metal1": (8, 0), "Metal2": (10, 0), "TopMetal2": (134, 0)}


def box(name, x0, y0, x1, y1):
    layer, datatype = LAYER[name]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype)


def tie(x0, y0, contact=True):
    shapes = [box("activ", x0, y0, x0 + 1, y0 + 1), box("psd", x0 - 0.2, y0 - 0.2, x0 + 1.2, y0 + 1.2)]
    if contact:
        shapes.append(box("cont", x0 + 0.4, y0 + 0.4, x0 + 0.56, y0 + 0.56))
    return shapes


def write(tmp_path, shapes, name="case", labels=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    cell.add(*shapes)
    for index, text in enumerate(labels):
        cell.add(gdstk.Label(text, (index, 0), layer=10, texttype=25))
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def lu(tmp_path, shapes):
    return latchup_violations(Layout(write(tmp_path, shapes)))["lu_b_violations"]


# =============================================================================
# LU.b
# =============================================================================

def test_nplus_just_inside_reach(tmp_path):
    # tie edge at x = 1, far end of the N+ at 20.99: 19.99 um
    assert lu(tmp_path, tie(0, 0) + [box("activ", 19, 0, 20.99, 1)]) == 0


def test_nplus_just_outside_reach(tmp_path):
    assert lu(tmp_path, tie(0, 0) + [box("activ", 19, 0, 21.01, 1)]) == 1


def test_every_part_must_be_reached(tmp_path):
    # a strip that starts beside the tie and runs 40 um away
    assert lu(tmp_path, tie(0, 0) + [box("activ", 2, 0, 42, 1)]) == 1


def test_diagonal_reach_is_round(tmp_path):
    # far corner 14.1 um from the tie corner in x and y is 19.94 um away
    assert lu(tmp_path, tie(0, 0) + [box("activ", 14, 14, 15.1, 15.1)]) == 0
    # 14.2 um in x and y is 20.08 um, outside
    assert lu(tmp_path, tie(0, 0) + [box("activ", 14, 14, 15.2, 15.2)]) == 1


def test_tie_needs_a_contact(tmp_path):
    assert lu(tmp_path, tie(0, 0, contact=False) + [box("activ", 3, 0, 4, 1)]) == 1


def test_tie_in_a_well_is_no_substrate_tie(tmp_path):
    shapes = tie(0, 0) + [box("nwell", -2, -2, 3, 3), box("activ", 5, 0, 6, 1)]
    assert lu(tmp_path, shapes) == 1


def test_nplus_in_wells_is_not_judged(tmp_path):
    shapes = tie(0, 0) + [box("activ", 40, 0, 41, 1), box("nwell", 39, -1, 42, 2),
                          box("activ", 60, 0, 61, 1), box("nbulay", 59, -1, 62, 2)]
    assert lu(tmp_path, shapes) == 0


def test_two_far_pieces_count_twice(tmp_path):
    shapes = tie(0, 0) + [box("activ", 30, 0, 31, 1), box("activ", 0, 30, 1, 31)]
    assert lu(tmp_path, shapes) == 2


# =============================================================================
# Wide-metal spacing
# =============================================================================

def spacing(tmp_path, shapes):
    return spacing_violations(Layout(write(tmp_path, shapes)))


def pair(layer, width, length, gap, neighbour_length=None, neighbour_width=0.5):
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [box(layer, 0, 0, length, width),
            box(layer, 0, width + gap, neighbour_length, width + gap + neighbour_width)]


@pytest.mark.parametrize("layer, width, gap, expected", [
    ("Metal1", 0.5, 0.23, 0), ("Metal1", 0.5, 0.21, 1),
    ("Metal2", 0.5, 0.25, 0), ("Metal2", 0.5, 0.23, 1),
])
def test_space_beside_a_wide_line(tmp_path, layer, width, gap, expected):
    assert spacing(tmp_path, pair(layer, width, 5.0, gap))[layer] == expected


def test_narrow_lines_are_not_judged(tmp_path):
    # both Metal1 lines 0.3 um wide, which is not wider than 0.3 um
    shapes = pair("Metal1", 0.3, 5.0, 0.21, neighbour_width=0.3)
    assert spacing(tmp_path, shapes)["Metal1"] == 0


def test_short_run_is_not_judged(tmp_path):
    assert spacing(tmp_path, pair("Metal1", 0.5, 5.0, 0.21, neighbour_length=0.9))["Metal1"] == 0
    assert spacing(tmp_path, pair("Metal1", 0.5, 5.0, 0.21, neighbour_length=1.1))["Metal1"] == 1


def test_very_wide_line_needs_0_6_um(tmp_path):
    assert spacing(tmp_path, pair("Metal2", 12.0, 20.0, 0.61))["Metal2"] == 0
    assert spacing(tmp_path, pair("Metal2", 12.0, 20.0, 0.59))["Metal2"] == 1
    # a 9 um line keeps the 0.24 um rule only
    assert spacing(tmp_path, pair("Metal2", 9.0, 20.0, 0.59))["Metal2"] == 0


@pytest.mark.parametrize("gap, run, expected", [(5.1, 60.0, 0), (4.9, 60.0, 1), (4.9, 45.0, 0)])
def test_topmetal2(tmp_path, gap, run, expected):
    shapes = pair("TopMetal2", 6.0, run, gap, neighbour_width=2.0)
    assert spacing(tmp_path, shapes)["TopMetal2"] == expected


# =============================================================================
# Whole measurement and bad input
# =============================================================================

def test_measure_adds_layers(tmp_path):
    shapes = tie(0, 0) + [box("activ", 30, 0, 31, 1)]
    shapes += pair("Metal1", 0.5, 5.0, 0.21) + pair("Metal2", 0.5, 5.0, 0.23)
    figures = measure(write(tmp_path, shapes))
    assert figures["lu_b_violations"] == 1
    assert figures["wide_space_violations"] == 2
    assert figures["wide_space_metal1"] == 1 and figures["wide_space_metal2"] == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    with pytest.raises(RulesError, match="cannot read"):
        Layout(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RulesError, match="no layout"):
        Layout(tmp_path / "absent.gds")


def test_layout_without_activ_fails(tmp_path):
    with pytest.raises(RulesError, match="no Activ"):
        measure(write(tmp_path, pair("Metal1", 0.5, 5.0, 0.3)))


def test_layout_without_metal_fails(tmp_path):
    with pytest.raises(RulesError, match="no metal"):
        measure(write(tmp_path, tie(0, 0)))


# =============================================================================
# Port labels against the netlist
# =============================================================================

NETLIST = """* core
.subckt case inp outp
+ vdd vss
xr inp outp vss rsil w=1u l=2u
.ends case
"""


def labelled(tmp_path, labels):
    shapes = tie(0, 0) + pair("Metal1", 0.5, 5.0, 0.3)
    netlist = tmp_path / "case.spice"
    netlist.write_text(NETLIST)
    return write(tmp_path, shapes, labels=labels), netlist


def test_every_port_labelled(tmp_path):
    gds, netlist = labelled(tmp_path, ["inp", "outp", "vdd", "vss"])
    assert measure(gds, netlist=netlist)["ports_labelled"] == 4


def test_unlabelled_port_fails(tmp_path):
    gds, netlist = labelled(tmp_path, ["inp", "outp", "vdd"])
    with pytest.raises(RulesError, match="vss"):
        measure(gds, netlist=netlist)


def test_netlist_without_the_cell_fails(tmp_path):
    gds, netlist = labelled(tmp_path, ["inp", "outp", "vdd", "vss"])
    netlist.write_text(NETLIST.replace("case", "other"))
    with pytest.raises(RulesError, match="no subcircuit case"):
        measure(gds, netlist=netlist)
