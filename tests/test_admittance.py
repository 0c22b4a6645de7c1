# =============================================================================
# test_admittance.py  Node probes and branch admittances
# =============================================================================
import math

import pytest

from tickpulse.admittance import AdmittanceError, KCL_LIMIT, differential, probe
from tickpulse.netlist import logical_lines

CORE = """* core
.subckt core inp outp drainp vdd vss
xm1p    drainp gatep vss vss sg13_lv_nmos w=3.2u l=0.13u m=4   $ input device
* M2, continued over two lines, source and bulk on drainp
xm2p    outp   vcas  drainp
+       drainp sg13_lv_nmos w=4u l=0.13u m=2
xrlp    ldp    outp  vss   rsil w = 4u l=32u ; load
xrfp    outp   feedp vss   rppd w=2u l=2.5u
Cw0     drainp outp  1.5e-14
xiso    drainp vdd   vss   isolbox w=17u l=60u
xcfp    gatep  feedp cap_cmim w=22u l=22u
.ends core
.subckt other outp vss
xr outp vss vss rsil w=1u l=1u
.ends other
"""


def core_branch(device):
    """Branches of outp, by model and the nets of the other terminals."""
    nets = [name.lower() for name in device.nodes]
    if device.model == "sg13_lv_nmos" and nets[0] == "outp":
        return "m2"
    if device.model in ("rsil", "rppd"):
        other = nets[1] if nets[0] == "outp" else nets[0]
        return {"ldp": "load", "feedp": "rf"}.get(other)
    if device.model == "c":
        return "wiring"
    return None


def drain_branch(device):
    nets = [name.lower() for name in device.nodes]
    if device.model == "sg13_lv_nmos":
        return "m1" if nets[1] == "gatep" else "m2"
    return {"isolbox": "well", "c": "wiring"}.get(device.model)


def words(text):
    return [line.split() for line in logical_lines(text)]


def test_every_instance_on_the_node_moves_and_the_rest_stay():
    text, labels = probe(CORE, "core", "outp", core_branch)
    assert labels == {"vprobe_outp_0": "m2", "vprobe_outp_1": "load", "vprobe_outp_2": "rf",
                      "vprobe_outp_3": "wiring"}
    lines = text.splitlines()
    # continuation lines and comments kept, the node replaced in place
    assert lines[3:8] == ["* M2, continued over two lines, source and bulk on drainp",
                          "xm2p    outp_probe0   vcas  drainp",
                          "+       drainp sg13_lv_nmos w=4u l=0.13u m=2",
                          "vprobe_outp_0 outp outp_probe0 0",
                          "xrlp    ldp    outp_probe1  vss   rsil w = 4u l=32u ; load"]
    assert "Cw0     drainp outp_probe3  1.5e-14" in lines
    # the ports, the other devices and the other subcircuit are untouched
    for line in (".subckt core inp outp drainp vdd vss", CORE.splitlines()[2], CORE.splitlines()[10],
                 "xr outp vss vss rsil w=1u l=1u"):
        assert line in lines
    assert len(lines) == len(CORE.splitlines()) + 4


def test_two_terminals_on_the_node_get_one_probe():
    text, labels = probe(CORE, "core", "drainp", drain_branch)
    assert sorted(labels.values()) == ["m1", "m2", "well", "wiring"]
    m2 = next(line for line in words(text) if line[0] == "xm2p")
    source = next(name for name, label in labels.items() if label == "m2")
    inner = next(line[2] for line in words(text) if line[0] == source)
    assert m2[3] == m2[4] == inner
    assert sum(1 for line in words(text) if line[0].startswith("vprobe")) == 4


def test_second_node_sees_the_original_nets():
    once, first = probe(CORE, "core", "outp", core_branch)
    seen = []

    def branch(device):
        seen.append((device.name, device.nodes))
        return drain_branch(device)

    twice, second = probe(once, "core", "drainp", branch)
    assert ("xm2p", ["outp", "vcas", "drainp", "drainp"]) in seen
    assert ("Cw0", ["drainp", "outp"]) in seen
    cw0 = next(line for line in words(twice) if line[0] == "Cw0")
    assert cw0[1:3] == ["drainp_probe2", "outp_probe3"]
    assert set(first) | set(second) == {f"vprobe_outp_{k}" for k in range(4)} | \
        {f"vprobe_drainp_{k}" for k in range(4)}
    with pytest.raises(AdmittanceError, match="probed already"):
        probe(twice, "core", "outp", core_branch)


def test_an_unclassified_instance_fails():
    with pytest.raises(AdmittanceError, match="xrfp on outp in core belongs to no branch"):
        probe(CORE, "core", "outp", lambda device: None if device.name == "xrfp" else "any")


def test_a_missing_subcircuit_or_node_fails():
    with pytest.raises(AdmittanceError, match="no subcircuit lna_core"):
        probe(CORE, "lna_core", "outp", core_branch)
    with pytest.raises(AdmittanceError, match="no instance on nowhere"):
        probe(CORE, "core", "nowhere", core_branch)
    with pytest.raises(AdmittanceError, match="no .ends"):
        probe(".subckt core a\nr1 a 0 1k\n", "core", "a", lambda device: "r")


def test_an_element_of_unknown_nodes_on_the_node_fails():
    text = ".subckt core a b\nq1 a b 0 npn\n.ends\n"
    with pytest.raises(AdmittanceError, match="cannot tell the nodes"):
        probe(text, "core", "a", lambda device: "q")


# -----------------------------------------------------------------------------
# Admittances from synthetic currents
# -----------------------------------------------------------------------------
OMEGA = 2 * math.pi * 4e9
SHUNT = 10e-3 + 5e-3j          # per side to ground
CAP = 1j * OMEGA * 1e-12         # 1 pF per side to ground
BRIDGE = 1j * OMEGA * 0.2e-12    # 0.2 pF between the two nodes


def network(v_p, v_n):
    """Currents into each branch of a node pair, the source closing KCL."""
    currents = {"p_shunt": SHUNT * v_p, "n_shunt": SHUNT * v_n,
                "p_cap": CAP * v_p, "n_cap": CAP * v_n,
                "p_bridge": BRIDGE * (v_p - v_n), "n_bridge": BRIDGE * (v_n - v_p)}
    for side in ("p", "n"):
        currents[f"{side}_source"] = -sum(value for name, value in currents.items()
                                          if name.startswith(side))
    labels_p = {"p_shunt": "shunt", "p_cap": "cap", "p_bridge": "bridge", "p_source": "source"}
    labels_n = {name.replace("p_", "n_", 1): label for name, label in labels_p.items()}
    return currents, labels_p, labels_n


def test_known_admittances_come_back():
    # a common-mode part on the nodes must not move a differential row
    v_p, v_n = 0.3 + 0.1j + 0.05, -0.3 - 0.1j + 0.05
    currents, labels_p, labels_n = network(v_p, v_n)
    rows, residual = differential(currents, labels_p, labels_n, v_p, v_n)
    assert rows["shunt"].g_ms == pytest.approx(10.0) and rows["shunt"].b_ms == pytest.approx(5.0)
    # 1 pF at 4 GHz is 25.13 mS, not twice that and not negative
    assert rows["cap"].g_ms == pytest.approx(0.0, abs=1e-12)
    assert rows["cap"].b_ms == pytest.approx(25.1327, rel=1e-5)
    # a cap between the nodes counts twice in the differential mode
    assert rows["bridge"].b_ms == pytest.approx(2 * OMEGA * 0.2e-12 * 1e3)
    assert rows["source"].siemens == pytest.approx(-(SHUNT + CAP + 2 * BRIDGE))
    assert residual < 1e-12


def test_several_sources_of_a_branch_add():
    v_p, v_n = 0.2, -0.2
    currents, labels_p, labels_n = network(v_p, v_n)
    currents["p_shunt"] /= 2
    currents["p_more"] = currents["p_shunt"]
    labels_p["p_more"] = "shunt"
    rows, _ = differential(currents, labels_p, labels_n, v_p, v_n)
    assert rows["shunt"].siemens == pytest.approx(SHUNT)


def test_a_missed_branch_fails():
    v_p, v_n = 0.2, -0.2
    currents, labels_p, labels_n = network(v_p, v_n)
    for labels in (labels_p, labels_n):
        del labels[next(name for name, label in labels.items() if label == "cap")]
    with pytest.raises(AdmittanceError, match="a branch is missed"):
        differential(currents, labels_p, labels_n, v_p, v_n)
    # just inside the limit passes
    currents, labels_p, labels_n = network(v_p, v_n)
    currents["p_source"] *= 1 + 0.5 * KCL_LIMIT
    differential(currents, labels_p, labels_n, v_p, v_n)


@pytest.mark.parametrize("change, message", [
    (lambda c, p, n: p.pop("p_cap"), "branches on one side only: cap"),
    (lambda c, p, n: c.pop("n_cap"), "no current for n_cap"),
    (lambda c, p, n: c.update(p_cap=float("nan")), "p_cap: no single finite value"),
    (lambda c, p, n: c.update(p_cap=[1, 2]), "p_cap: no single finite value"),
    (lambda c, p, n: c.update(p_cap="garbled"), "p_cap: no number"),
    (lambda c, p, n: n.update(p_cap="cap"), "sources on both sides: p_cap"),
    (lambda c, p, n: p.clear(), "a side has no sources"),
])
def test_garbled_input_fails(change, message):
    currents, labels_p, labels_n = network(0.2, -0.2)
    change(currents, labels_p, labels_n)
    with pytest.raises(AdmittanceError, match=message):
        differential(currents, labels_p, labels_n, 0.2, -0.2)


def test_no_differential_voltage_fails():
    currents, labels_p, labels_n = network(0.2, 0.2)
    with pytest.raises(AdmittanceError, match="no differential voltage"):
        differential(currents, labels_p, labels_n, 0.2, 0.2)
