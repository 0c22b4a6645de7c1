# =============================================================================
# lna_bench.py  Trimmed benches of the whole LNA
# =============================================================================
"""Each bench picks the trim code at 27 C and 1.2 V, holds it at the corner's
supply and temperature, and prints its figures as 'name = value'. The search
and the measurement share one ngspice session, so one mismatch sample."""

import argparse
import os
import pathlib
import re
import sys

# One BLAS thread: the arrays here are small, and idle BLAS threads spin
# on the cores of the runs beside this one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np                                              # noqa: E402
import skrf

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tickpulse import admittance, bias, model, netlist, noise, pulse, rf, tone, trim  # noqa: E402
from tickpulse.ngspice import Session, SimulationError         # noqa: E402

CURVE_SWEEP = (2.5e9, 5.5e9, 61)
NOISE_BAND_HZ = (2.5e9, 5.5e9)
NOISE_POINTS = 13

# Noise split at 4 GHz
FOLLOWER_GROUPS = ("follower_device", "follower_stopper", "follower_rebias", "follower_sink",
                   "follower_boost")
NOISE_GROUPS = ("source", "m1", "m2", *FOLLOWER_GROUPS, "rf", "load", "range", "input",
                "gate_feed", "bias", "wells", "other")
CORE_MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3, "rsil": 3, "rppd": 3,
               "cap_cmim":     2, "isolbox":      3, "cparasitic": 2}
# Core devices by model and nets, because extraction renumbers them. MOS
# nets are (drain, gate, source); two nets are the ends, either way round.
CORE_NOISE = (("m1",        "sg13_lv_nmos", ("drain[pn]", "gate[pn]", "vss")),
              ("m2",        "sg13_lv_nmos", ("out[pn]", "vcas", "drain[pn]")),
              ("range",     "sg13_lv_nmos", (".*", "rangeon|rangeb|range_lo", ".*")),
              ("range",     "sg13_lv_pmos", (".*", "rangeb|range_lo", "vdd")),
              ("input",     "rhigh",        ("in[pn]", "vss")),
              ("gate_feed", "rhigh",        ("vbias", "gate[pn]")),
              ("range",     "rhigh",        ("(loadsw|fbsw|fbbot)[pn]", "vss")),
              ("load",      "rsil",         ("out[pn]", "ld[pn]")),
              ("rf",        "rppd",         ("out[pn]", "feed[pn]")),
              ("range",     "rppd",         ("out[pn]", "fbtop[pn]")),
              ("range",     "rppd",         ("out[pn]", "loadtop[pn]")),
              ("input",     "cap_cmim",     ("in[pn]", "gate[pn]")),
              ("rf",        "cap_cmim",     ("gate[pn]", "feed[pn]")),
              ("range",     "cap_cmim",     ("loadtop[pn]", "loadsw[pn]")),
              ("range",     "cap_cmim",     ("fbtop[pn]", "fbsw[pn]")),
              ("range",     "cap_cmim",     ("gate[pn]", "fbbot[pn]")),
              ("bias",      "cap_cmim",     ("vcas", "vss")),
              ("wells",     "isolbox",      ("drain[pn]", "vdd", "vss")),
              # dummies, and Magic's ties on floating nets
              ("other",     "sg13_lv_nmos", ("vss", "vss", "vss", "vss")),
              ("other",     "r",            ("net_.*", "0")))
# Follower devices likewise. The boost's DC feed goes with the boost, and
# the isolation well with the follower device whose source it carries.
FOLLOWER_NOISE = (("follower_device",  "sg13_lv_nmos", ("vdd", "gate_[pn]", "out[pn]")),
                  ("follower_device",  "isolbox",      ("out[pn]", "vdd", "vss")),
                  ("follower_stopper", "rppd",         ("gate_ac_[pn]", "gate_[pn]")),
                  ("follower_rebias",  "rppd",         ("vdd", "gate_ac_[pn]")),
                  ("follower_sink",    "sg13_lv_nmos", ("out[pn]", "vsfn", "vss")),
                  ("follower_boost",   "sg13_lv_nmos", ("out[pn]", "gate_x_[pn]", "vss")),
                  ("follower_boost",   "rhigh",        ("vsfn", "gate_x_[pn]")),
                  ("follower_device",  "cap_cmim",     (".*", ".*")),
                  ("follower_device",  "cparasitic",   (".*", ".*")))
TOP_NOISE = (("source",   r"^rsrc[pn]_|^\w\.xtee[pn]\."),
             ("load",     r"^\w\.xlna\.xload\."),
             ("input",    r"^\w\.xlna\.xinput\."),
             ("bias",     r"^\w\.xlna\.x(bias|supply)\."),
             # pin drivers and board supply of the testbench
             ("other",    r"^(rtrim[0-3]|rrange)_|^\w\.xboard\."))
SOURCE_RESISTORS = r"^rsrc[pn]_"
FOLLOWER = ("lna_follower", "xfollow")
SOURCE_AGREEMENT = 1e-3    # relative

# Input power sweep on the whole LNA, 16 cycles read after 4 ns
SWEEP_DBM = {"high": np.arange(-30.0, -3.0, 2.0), "low": np.arange(-22.0, 5.0, 2.0)}
SWEEP_STOP_S = 8e-9
SWEEP_WINDOW_S = 4e-9
TOUCHSTONE_SWEEP = (0.1e9, 20e9, 200)

SEARCH_TEMP = 27
SEARCH_VDD = 1.2
MID_CODE = 8
CENTRE_HZ = 4e9
PINS = ("trim3", "trim2", "trim1", "trim0")

# Pulse train: IEEE 802.15.4a channel 2 carrier, about 500 MHz wide
CARRIER_HZ = 3993.6e6
SIGMA_S = 0.6e-9
SOURCE_V = 0.01
FIRST_PULSE_S = 2.0e-6
PULSE_PERIOD_S = 1 / 499.2e6
PULSE_COUNT = 24
BITS = (1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1)
# A pulse more than 6 dB under its range's least specified gain is lost.
FLOOR_DB = {"high": 4.0, "low": -8.0}

# Settled-state walk behind every small-signal figure
# One supply ramp, then each state that a bench reads, held in turn. The
# first hold is as long as a lone ramp's used to be. A code step settles with
# the 33 kohm gate feed into M1's gate and Cf multiplied by the core's DC gain,
# about 0.3 us at the ss process with wcs resistors, so each later state is
# held 1.5 us: its drift over the last 0.1 us is then under a quarter of the
# settled limit (0.5 mV, 0.1%), where 0.5 us left 7 mV still to settle. The
# pins step in 10 ns, because 100 ps edges doubled the walk's run time and
# moved no settled level by more than 6 uV.
RAMP_S = 1e-6
SETTLE_S = 3e-6
STATE_S = 1.5e-6
PIN_EDGE_S = 10e-9
WALK_STEP_S = 20e-9
SETTLED_NODES = ("v(xlna.core_p)", "v(xlna.core_n)", "v(xlna.xcore.drainp)",
                 "v(xlna.xcore.drainn)", "v(xlna.vcas)", "v(xlna.vbias)", "i(vsupply)")

# Branches at out_core and at the cascode node, read at the held code. The
# gain bench loads copies of the core and the top with a zero-volt source
# between each of these nodes and every instance on it.
CORE_NODES = ("outp", "outn", "drainp", "drainn")
TOP_NODES = ("core_p", "core_n")
FOLLOWER_NODES = ("outp", "outn", "gate_p", "gate_n")
FOLLOWER_TOP_NODES = ("out_p", "out_n")
# the core's outp and outn are the top's core_p and core_n, and the
# follower's outp and outn the top's out_p and out_n
OUT_NODES = {"p": ("outp", "core_p"), "n": ("outn", "core_n")}
FOLLOWER_OUT_NODES = {"p": ("follower:outp", "out_p"), "n": ("follower:outn", "out_n")}
# a whole core's probe at the top checks the top's rows, and is no row itself
CORE_ROW = "core"
# printing order of the rows
OUT_BRANCHES = ("load", "m2", "rf", "range_load", "range_feedback", "follower", "wiring")
CASCODE_BRANCHES = ("m1", "m2", "well", "wiring")
FOLLOWER_OUT_BRANCHES = ("device", "sink", "boost", "boost_feed", "well", "wiring", "mixer")
FOLLOWER_GATE_BRANCHES = ("stopper", "device", "wiring")
FOLLOWER_ROW = "follower"
# The bench's mixer port (200 ohm differential, 150 fF a side) is a row of
# its own, so that the probed rows must sum to it.
MIXER_OHM = 200
MIXER_F = 150e-15
# the decomposition must give the core gain back within this
CORE_CHECK_DB = 0.05


# Newton from zero fails on some codes and corners (the input ESD diode runs
# to NaN, then gmin and source stepping give up), and which ones changes
# with any perturbation of the circuit. Such an analysis is run again with
# gmin moved a decade either way, which converged at every case met.
ANALYSES = ("op", "ac", "sp", "noise")
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed|"
                       r"Timestep too small", re.IGNORECASE)
DEFAULT_GMIN = 1e-12
RETRY_GMIN = (1e-13, 1e-11)

# =============================================================================
# Run folder and deck
# =============================================================================

def centre_index(frequency_hz):
    """Index of 4 GHz in a sweep, which must hold it."""
    index = int(np.argmin(np.abs(frequency_hz - CENTRE_HZ)))
    if abs(frequency_hz[index] - CENTRE_HZ) > 1e3:
        raise SimulationError("4 GHz is not on the sweep's grid")
    return index


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"lna_bench: missing {', '.join(missing)}; run it through signoff")
    return {"dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"])}


def compose(env, deck, probes=None):
    """Header, cells, top and fixture ahead of the bench deck's body; with
    probes, their probed copies of the cells and the top instead."""
    body = (ROOT / "benches" / deck).read_text().splitlines()
    cells = probes.cells if probes else env["netlist"]
    top = probes.top if probes else ROOT / "cells" / "lna_top.spice"
    lines = [f"* {deck} run",
             f".include {env['header']}",
             f".include {cells}",
             f".include {top}",
             f".include {ROOT / 'benches' / 'fixture.spice'}"]
    # a deck's own includes of benches/ name files beside it, found from
    # the run folder that ngspice works in
    lines += [re.sub(r"^\.include\s+benches/", f".include {ROOT / 'benches'}/", line)
              for line in body[1:] if line.strip().lower() != ".end"]
    lines.append(".end")
    path = env["dir"] / f"{pathlib.Path(deck).stem}_run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# =============================================================================
# Probed netlists
# =============================================================================

def _pins(device):
    return dict(zip(netlist.TERMINALS, (name.lower() for name in device.nodes)))


def _other_end(device, node):
    """The other end of a resistor's body (its third terminal is the bulk)."""
    body = [name.lower() for name in device.nodes[:2]]
    return body[1 - body.index(node)] if node in body else None


def out_core_branch(side):
    """Branch of an instance on the core's output, by model and nets."""
    out, drain = f"out{side}", f"drain{side}"
    ends = {"rsil": {f"ld{side}": "load"},
            "rppd": {f"feed{side}": "rf", f"fbtop{side}": "range_feedback", f"loadtop{side}": "range_load"}}

    def classify(device):
        pins = _pins(device)
        if device.model == "c":
            return "wiring"
        if device.model in ends:
            return ends[device.model].get(_other_end(device, out))
        if device.model == "sg13_lv_nmos" and pins == {"d": out, "g": "vcas", "s": drain, "b": drain}:
            return "m2"
        return None
    return classify


def cascode_branch(side):
    """Branch of an instance on the cascode node (M1's drain, M2's source)."""
    out, drain = f"out{side}", f"drain{side}"

    def classify(device):
        pins = _pins(device)
        if device.model == "c":
            return "wiring"
        if device.model == "isolbox" and device.nodes[0].lower() == drain:
            return "well"
        if device.model == "sg13_lv_nmos" and pins == {"d": drain, "g": f"gate{side}", "s": "vss", "b": "vss"}:
            return "m1"
        if device.model == "sg13_lv_nmos" and pins == {"d": out, "g": "vcas", "s": drain, "b": drain}:
            return "m2"
        return None
    return classify


def follower_branch(side):
    """Branch of an instance on the follower's output or gate."""
    out, gate = f"out{side}", f"gate_{side}"

    def classify(device):
        pins = _pins(device)
        if device.model in ("cparasitic", "c"):
            return "wiring"
        if device.model == "isolbox" and device.nodes[0].lower() == out:
            return "well"
        if device.model == "cap_cmim":
            return "boost_feed"
        if device.model == "rppd" and gate in pins.values():
            return "stopper"
        if device.model == "sg13_lv_nmos":
            if pins["d"] == "vdd" and pins["s"] == out:
                return "device"
            if pins["d"] == out and pins["g"] == "vsfn":
                return "sink"
            if pins["d"] == out and pins["g"].startswith("gate_x_"):
                return "boost"
        return None
    return classify


def follower_top_branch(device):
    """Branch of an instance of lna_top on an LNA output."""
    return {"lna_output": "wiring", "lna_follower": FOLLOWER_ROW}.get(device.model)


def top_branch(device):
    """Branch of an instance of lna_top on a core output."""
    return {"lna_load": "wiring", "lna_follower": "follower", "lna_core": CORE_ROW}.get(device.model)


class Probes:
    """Probed copies of the cells and the top in the run folder, and the
    branch of each probe source by node, keyed by its path in the bench."""

    def __init__(self, env):
        generated = "* Generated by benches/lna_bench.py for this run, do not edit:"
        cells = env["netlist"].read_text()
        self.labels = {}
        for node in CORE_NODES:
            side = node[-1]
            classify = out_core_branch(side) if node.startswith("out") else cascode_branch(side)
            cells, labels = admittance.probe(cells, "lna_core", node, classify)
            self.labels[node] = {f"xlna.xcore.{source}": label for source, label in labels.items()}
        for node in FOLLOWER_NODES:
            cells, labels = admittance.probe(cells, "lna_follower", node, follower_branch(node[-1]))
            self.labels[f"follower:{node}"] = {f"xlna.xfollow.{source}": label for source, label in labels.items()}
        top_path = ROOT / "cells" / "lna_top.spice"
        top = top_path.read_text()
        for node in TOP_NODES:
            top, labels = admittance.probe(top, "lna_top", node, top_branch)
            self.labels[node] = {f"xlna.{source}": label for source, label in labels.items()}
        for node in FOLLOWER_TOP_NODES:
            top, labels = admittance.probe(top, "lna_top", node, follower_top_branch)
            self.labels[node] = {f"xlna.{source}": label for source, label in labels.items()}

        self.cells = env["dir"] / "cells_probed.spice"
        self.cells.write_text(f"{generated} {env['netlist']} with zero-volt sources on "
                              f"lna_core's {', '.join(CORE_NODES)} and lna_follower's "
                              f"{', '.join(FOLLOWER_NODES)}.\n" + cells)
        self.top = env["dir"] / "lna_top_probed.spice"
        self.top.write_text(f"{generated} {top_path.relative_to(ROOT)} with zero-volt sources on "
                            f"lna_top's {', '.join(TOP_NODES + FOLLOWER_TOP_NODES)}.\n" + top)

    def sources(self):
        return [source for labels in self.labels.values() for source in labels]


class Bench:
    op_retries = 0

    def __init__(self, deck, settled_nodes=SETTLED_NODES, bias_node="v(xlna.vbias)", pins=True,
                 session=None, probed=False):
        self.env = environment()
        os.chdir(self.env["dir"])
        self.session = session or Session(log_path=self.env["dir"] / "ngspice.log")
        self.probes = Probes(self.env) if probed else None
        self.session.load(compose(self.env, deck, self.probes))
        self.sparam = deck == "sparam.sp"
        self.settled_nodes = settled_nodes
        self.bias_node = bias_node
        self.pins = pins
        self.netlist_text = None
        self.settled = {}
        self.gmin = DEFAULT_GMIN

    def run(self, text):
        """Run a command. An analysis whose op does not converge is run
        again with another gmin, and every op is still compared with the
        settled state before a figure is taken from it."""
        try:
            self.session.command(text)
            return
        except SimulationError as error:
            if text.split()[0] not in ANALYSES or not OP_FAILED.search(str(error)):
                raise
            failure = error
        try:
            for gmin in RETRY_GMIN:
                self.session.command(f"option gmin={gmin:g}")
                self.session.command(f"echo op retried at gmin {gmin:g}")
                try:
                    self.session.command(text)
                    Bench.op_retries += 1
                    return
                except SimulationError as error:
                    if not OP_FAILED.search(str(error)):
                        raise
                    failure = error
            raise failure
        finally:
            self.session.command(f"option gmin={self.gmin:g}")

    # -------------------------------------------------------------------------
    # Conditions
    # -------------------------------------------------------------------------

    def conditions(self, temp, vdd, code, low_range=False):
        """Temperature, supply and pins without re-parsing the circuit."""
        self.default_gmin()
        self.run(f"option temp={temp}")
        self.run(f"alter vsupply dc={vdd}")
        if not self.pins:
            return
        for pin, bit in zip(PINS, trim.code_bits(code)):
            self.run(f"alter v{pin} dc={bit * vdd}")
        self.run(f"alter vrange dc={vdd if low_range else 0}")

    def corner(self, code, low_range=False):
        self.conditions(self.env["temp"], self.env["vdd"], code, low_range)

    # -------------------------------------------------------------------------
    # Small-signal gain
    # -------------------------------------------------------------------------

    def gain_db(self, start_hz=CENTRE_HZ, stop_hz=CENTRE_HZ, points=1):
        """Differential voltage on the mixer load over half the source voltage."""
        self.check_bias()
        return self.small_signal_gain_db(start_hz, stop_hz, points)

    def small_signal_gain_db(self, start_hz=CENTRE_HZ, stop_hz=CENTRE_HZ, points=1):
        if self.sparam:
            network = self.network(start_hz, stop_hz, points)
            differential, _ = rf.mixed_mode(network)
            # into a 200 ohm port from a 100 ohm one, Vout / (Vs/2) is sqrt(2) Sdd21
            gain = np.abs(differential.s[:, 1, 0]) * np.sqrt(2)
            frequency = network.f
        else:
            self.run(f"ac lin {points} {start_hz} {stop_hz}")
            gain = np.abs(self.session.vector("v(out_p)") - self.session.vector("v(out_n)")) / 0.5
            frequency = np.real(self.session.vector("frequency"))
        return frequency, 20 * np.log10(gain)

    def level(self, node):
        return float(np.real(self.session.vector(node))[0])

    def check_bias(self):
        # the operating point under an analysis can settle on the dead state
        self.run("op")
        if self.bias_dead():
            # ngspice's last resort after gmin and source stepping, a
            # transient from zero without a supply ramp, ends on the dead
            # state where the bias never started (vbias 0.01 V at ss_cold,
            # codes 2 and 8 of the gain bench). op is run again with gmin
            # moved a decade either way, as for an op that fails outright.
            # The gmin that finds the running state stays set until the
            # next conditions, because the analysis after this check runs
            # its own op, which at the default gmin fell on the dead state
            # again (the gain at code 8 read -30.8 dB at ss_cold).
            for gmin in RETRY_GMIN:
                self.session.command(f"option gmin={gmin:g}")
                self.session.command(f"echo op on the dead state, retried at gmin {gmin:g}")
                self.run("op")
                if not self.bias_dead():
                    # run() puts its own gmin back after an op that failed
                    self.session.command(f"option gmin={gmin:g}")
                    self.gmin = gmin
                    Bench.op_retries += 1
                    break
            else:
                self.session.command(f"option gmin={self.gmin:g}")
        self.check_vbias()

    def default_gmin(self):
        if self.gmin != DEFAULT_GMIN:
            self.session.command(f"option gmin={DEFAULT_GMIN:g}")
            self.gmin = DEFAULT_GMIN

    def bias_dead(self):
        return self.bias_node is not None and not 0.25 < self.level(self.bias_node) < 1.0

    def check_vbias(self):
        if self.bias_dead():
            raise SimulationError(f"bias off in the operating point (vbias {self.level(self.bias_node):.3f} V)")

    def node_levels(self):
        return {node: self.level(node) for node in self.settled_nodes}

    def analysis_op(self):
        """Levels and bias check of the op kept under the last analysis."""
        plots = self.session.plots()
        if len(plots) < 2 or not plots[1].startswith("op"):
            raise SimulationError(f"no op kept under the analysis {plots[0] if plots else ''}")
        self.run(f"setplot {plots[1]}")
        self.check_vbias()
        return self.node_levels()

    def walk(self, states, search=False):
        """Settle each (code, low_range) state in turn after one supply ramp,
        and keep its levels and drift. States already walked at these
        conditions are left out."""
        temp, vdd = (SEARCH_TEMP, SEARCH_VDD) if search else (self.env["temp"], self.env["vdd"])
        states = [state for state in dict.fromkeys(states) if (temp, vdd, *state) not in self.settled]
        if not states:
            return
        if not self.pins and len(states) > 1:
            raise SimulationError("a block without pins has one state to walk")
        ends = bias.walk_ends(len(states), RAMP_S, SETTLE_S, STATE_S)

        self.reparse(temp, vdd, *states[0])
        if self.pins:
            drives = {f"v{pin}": [trim.code_bits(code)[index] for code, _ in states]
                      for index, pin in enumerate(PINS)}
            drives["vrange"] = [int(low_range) for _, low_range in states]
            for source, bits in drives.items():
                wave = bias.pin_wave([bit * vdd for bit in bits], RAMP_S, ends, PIN_EDGE_S)
                self.run(f"alter @{source}[pwl] = [ "
                         + " ".join(f"{time:.9e} {level:.6g}" for time, level in wave) + " ]")
        self.run("save " + " ".join(self.settled_nodes))
        # one step past the last hold, so the record closes after it
        stop = ends[-1] + WALK_STEP_S
        self.run(f"echo walk of {len(states)} states over {stop * 1e6:.4g} us")
        self.run(f"tran {WALK_STEP_S:.3e} {stop:.6e}")
        time = np.real(self.session.vector("time"))
        records = {node: np.real(self.session.vector(node)) for node in self.settled_nodes}

        # reset drops the pins' walk, the saved list and the ramp's parameters
        self.run(f"alterparam vdd={self.env['vdd']}")
        self.run("reset")
        try:
            levels, drifts = bias.sample(time, records, ends)
        except bias.OperatingPointError as error:
            raise SimulationError(f"walk at {temp:g} C, {vdd:g} V: {error}") from error
        for state, level, drift in zip(states, levels, drifts):
            self.settled[(temp, vdd, *state)] = (level, drift)

    def compare_settled(self, label, static, settled):
        try:
            differences, worst = bias.compare(static, settled)
        except bias.OperatingPointError as error:
            raise SimulationError(f"{label}: {error}") from error
        voltage = max(abs(value) for node, value in differences.items() if node.startswith("v("))
        return voltage, worst

    def check_settled(self, label, code, low_range=False):
        """Fail unless op equals the state reached from a ramped supply.

        op has converged to a false point on this circuit (out_core 0.25 V
        against 0.52 V from a ramp at ff, 1.08 V, 85 C), so every state that a
        small-signal figure is taken at is compared with a walked state.
        """
        key = (self.env["temp"], self.env["vdd"], code, low_range)
        self.conditions(self.env["temp"], self.env["vdd"], code, low_range)
        self.check_bias()
        static = self.node_levels()
        if key in self.settled:
            # the figure's op follows a fresh parse, as after a walk
            self.run(f"alterparam vdd={self.env['vdd']}")
            self.run("reset")
        else:
            self.walk([(code, low_range)])
        self.conditions(self.env["temp"], self.env["vdd"], code, low_range)
        settled, drift = self.settled[key]
        voltage, worst = self.compare_settled(label, static, settled)
        print(f"settled_{label}_mv = {voltage * 1e3:.4g}")
        print(f"settled_{label}_ratio = {worst:.4g}")
        print(f"settled_{label}_drift = {drift:.4g}")

    def reparse(self, temp, vdd, code, low_range, **parameters):
        """Supply and pin levels as parameters, so a transient's ramp and
        its first point reach them."""
        self.default_gmin()
        self.run(f"alterparam vdd={vdd}")
        for pin, bit in zip(PINS, trim.code_bits(code)):
            self.run(f"alterparam {pin}={bit}")
        self.run(f"alterparam range={1 if low_range else 0}")
        for name, value in parameters.items():
            self.run(f"alterparam {name}={value}")
        self.run("reset")
        self.run(f"option temp={temp}")

    def powered_transient(self, code, low_range, amplitude, sweep, after_reset=None):
        """Transient with the supply and pins on from the start and the drive
        at amplitude, failing unless it starts at the checked operating point.
        The bench restores the circuit with restore()."""
        self.conditions(self.env["temp"], self.env["vdd"], code, low_range)
        self.check_bias()
        static = {node: self.level(node) for node in self.settled_nodes}

        self.reparse(self.env["temp"], self.env["vdd"], code, low_range, powered=1,
                     amp=f"{amplitude:.6e}")
        # reset restores every altered value, so the bench sets its own again
        if after_reset:
            after_reset()
        self.run(f"tran {sweep}")
        start = {node: float(np.real(self.session.vector(node))[0]) for node in self.settled_nodes}
        try:
            bias.compare(static, start)
        except bias.OperatingPointError as error:
            raise SimulationError(f"powered transient: {error}") from error

    def restore(self, code, low_range):
        self.run("alterparam powered=0")
        self.run("alterparam amp=0")
        self.run("reset")
        self.conditions(self.env["temp"], self.env["vdd"], code, low_range)

    def device(self, model, parameter, cell=("lna_core", "xcore"), **nets):
        """A parameter of a block's transistors on these nets, summed over
        the instances that extraction may split them into."""
        if self.netlist_text is None:
            self.netlist_text = self.env["netlist"].read_text()
        name, path = cell
        names = netlist.transistors(self.netlist_text, name, model, **nets)
        inner = "nsg13_lv_nmos" if "nmos" in model else "nsg13_lv_pmos"
        values = [self.level(f"@n.xlna.{path}.{each}.{inner}[{parameter}]") for each in names]
        if parameter in ("ids", "gm"):
            return sum(values)
        return min(values) if parameter == "vds" else max(values)

    def noise_spectrum(self, output, source, sweep):
        """Output noise PSD in V^2/Hz over the sweep."""
        self.run(f"noise {output} {source} {sweep}")
        # noise writes a spectrum plot and an integrated one; take the newest spectrum
        spectrum = next((plot for plot in self.session.plots()
                         if plot.startswith("noise")
                         and "onoise_spectrum" in self.session.vectors(plot)), None)
        if spectrum is None:
            raise SimulationError("no noise spectrum plot")
        self.run(f"setplot {spectrum}")
        frequency = np.real(self.session.vector("frequency"))
        return frequency, np.real(self.session.vector("onoise_spectrum")) ** 2

    def noise_point(self, output, source, frequency_hz=CENTRE_HZ):
        """Generator densities and total output density at one frequency,
        from a noise run with its summary."""
        before = set(self.session.plots())
        self.run(f"noise {output} {source} lin 1 {frequency_hz} {frequency_hz} 1")
        plots = [plot for plot in self.session.plots() if plot not in before
                 and plot.startswith("noise") and "onoise_spectrum" in self.session.vectors(plot)]
        if len(plots) != 1:
            raise SimulationError(f"noise point left {len(plots)} spectrum plots")
        self.run(f"setplot {plots[0]}")
        frequency = np.real(self.session.vector("frequency"))
        if frequency.size != 1 or abs(frequency[0] - frequency_hz) > 1e3:
            raise SimulationError(f"noise point not at {frequency_hz / 1e9:g} GHz")
        vectors = {name: float(np.real(self.session.vector(name))[0])
                   for name in self.session.vectors(plots[0])}
        return noise.generators(vectors)

    def block_noise_rules(self, cell, path, table):
        """Rules that place a block's generators by instance name, from its
        devices' models and nets, because extraction renumbers them."""
        if self.netlist_text is None:
            self.netlist_text = self.env["netlist"].read_text()
        # plain capacitors make no noise
        devices = [device for device in netlist.elements(self.netlist_text, cell, CORE_MODELS)
                   if device.model != "c"]
        groups = noise.place(devices, table)
        rules = []
        for group in dict.fromkeys(groups.values()):
            names = "|".join(re.escape(name) for name, each in groups.items() if each == group)
            rules.append((group, rf"^\w\.xlna\.{path}\.(?:{names})[._]"))
        return rules

    def network(self, start_hz, stop_hz, points, sweep="lin"):
        self.run(f"sp {sweep} {points} {start_hz} {stop_hz}")
        frequency = np.real(self.session.vector("frequency"))
        s = np.empty((frequency.size, 4, 4), dtype=complex)
        for row in range(4):
            for column in range(4):
                s[:, row, column] = self.session.vector(f"S_{row + 1}_{column + 1}")
        return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                            z0=[50, 50, 100, 100])

    # -------------------------------------------------------------------------
    # Trim search
    # -------------------------------------------------------------------------

    def search(self):
        # Each ac or sp run keeps its own op as the plot before it, so the
        # state under each code's gain is read without a second op.
        gains, static = {}, {}
        self.run("option keepopinfo")
        for code in trim.CODES:
            self.conditions(SEARCH_TEMP, SEARCH_VDD, code)
            gains[code] = float(self.small_signal_gain_db()[1][0])
            static[code] = self.analysis_op()
        self.run("option keepopinfo=0")
        code = trim.pick_code(gains)
        np.savetxt(self.env["dir"] / "search_curve.csv", list(gains.items()),
                   delimiter=",", header="code,gain_db", comments="", fmt=("%d", "%.4f"))
        print(f"code = {code}")
        print(f"search_low_db = {gains[0]:.4f}")
        print(f"search_mid_db = {gains[MID_CODE]:.4f}")
        print(f"search_high_db = {gains[15]:.4f}")
        for name, value in trim.span(gains).items():
            print(f"search_{name} = {value:.4f}")

        # every code, since one false point can move the pick
        self.walk([(each, False) for each in trim.CODES], search=True)
        walked = [self.settled[(SEARCH_TEMP, SEARCH_VDD, each, False)] for each in trim.CODES]
        checks = [self.compare_settled(f"code {each}", static[each], settled)
                  for each, (settled, _) in zip(trim.CODES, walked)]
        self.conditions(SEARCH_TEMP, SEARCH_VDD, trim.CODES[-1])
        print(f"settled_search_mv = {max(voltage for voltage, _ in checks) * 1e3:.4g}")
        print(f"settled_search_ratio = {max(worst for _, worst in checks):.4g}")
        print(f"settled_search_drift = {max(drift for _, drift in walked):.4g}")
        return code

    def operating_point(self):
        """Headroom of the cascode, gm x RL and the output levels at the held code."""
        self.check_bias()
        margins = {"m1": [], "m2": []}
        gm_rl = []
        for side in ("p", "n"):
            m1 = {"d": f"drain{side}", "g": f"gate{side}"}
            m2 = {"d": f"out{side}", "g": "vcas", "s": f"drain{side}"}
            for name, nets in (("m1", m1), ("m2", m2)):
                margins[name].append(self.device("sg13_lv_nmos", "vds", **nets)
                                     - self.device("sg13_lv_nmos", "vdss", **nets))
            load = self.device("sg13_lv_nmos", "ids", **m2)
            drop = self.level(f"v(xlna.load_{side})") - self.level(f"v(xlna.core_{side})")
            gm_rl.append(self.device("sg13_lv_nmos", "gm", **m1) * drop / load)
        m1_margin, m2_margin = min(margins["m1"]), min(margins["m2"])
        sink_margin = min(self.device("sg13_lv_nmos", "vds", FOLLOWER, **nets)
                          - self.device("sg13_lv_nmos", "vdss", FOLLOWER, **nets)
                          for nets in ({"d": "outp", "g": "vsfn"}, {"d": "outn", "g": "vsfn"}))
        core = min(self.level("v(xlna.core_p)"), self.level("v(xlna.core_n)"))
        follower = (self.level("v(out_p)") + self.level("v(out_n)")) / 2
        print(f"m1_margin_v = {m1_margin:.4f}")
        print(f"m2_margin_v = {m2_margin:.4f}")
        print(f"headroom_v = {min(m1_margin, m2_margin):.4f}")
        print(f"sink_margin_v = {sink_margin:.4f}")
        # the follower's gm against the sink's and the boost's, whose noise
        # reaches the output as the follower's own does
        for name, nets in (("follower", {"d": "vdd", "s": "outp"}), ("sink", {"d": "outp", "g": "vsfn"}),
                           ("boost", {"d": "outp", "g": "gate_x_p"})):
            print(f"{name}_gm_ms = {self.device('sg13_lv_nmos', 'gm', FOLLOWER, **nets) * 1e3:.4f}")
            print(f"{name}_ma = {self.device('sg13_lv_nmos', 'ids', FOLLOWER, **nets) * 1e3:.4f}")
        print(f"gm_rl = {min(gm_rl):.4f}")
        print(f"m1_ma = {self.device('sg13_lv_nmos', 'ids', d='drainp', g='gatep') * 1e3:.4f}")
        print(f"core_dc_v = {core:.4f}")
        print(f"vcas_v = {self.level('v(xlna.vcas)'):.4f}")
        print(f"vcas_below_vdd_v = {self.level('v(vdd)') - self.level('v(xlna.vcas)'):.4f}")
        print(f"follower_cm_v = {follower:.4f}")
        print(f"vsfn_v = {self.level('v(xlna.vsfn)'):.4f}")

    def split_db(self, prefix=""):
        """Input match, core and follower shares of the last ac run's gain."""
        def differential(positive, negative):
            return np.abs(self.session.vector(f"v({positive})") - self.session.vector(f"v({negative})"))
        gate = differential("xlna.xcore.gatep", "xlna.xcore.gaten")
        core = differential("xlna.core_p", "xlna.core_n")
        out = differential("out_p", "out_n")
        core_gain = 20 * np.log10(core[0] / gate[0])
        print(f"{prefix}match_db = {20 * np.log10(gate[0] / 0.5):.4f}")
        print(f"{prefix}core_gain_db = {core_gain:.4f}")
        print(f"{prefix}follower_loss_db = {-20 * np.log10(out[0] / core[0]):.4f}")
        # the loss split at the follower's gate: coupling divider, then the stage
        follower_gate = differential("xlna.xfollow.gate_p", "xlna.xfollow.gate_n")
        print(f"{prefix}follower_coupling_db = {-20 * np.log10(follower_gate[0] / core[0]):.4f}")
        print(f"{prefix}follower_stage_db = {-20 * np.log10(out[0] / follower_gate[0]):.4f}")
        return core_gain

    def branch_rows(self, currents, voltages, nodes_p, nodes_n, skip=()):
        labels = [{source: label for node in nodes for source, label in self.probes.labels[node].items()
                   if label not in skip} for nodes in (nodes_p, nodes_n)]
        return admittance.differential(currents, *labels, *voltages)

    def follower_branches(self, currents, node, omega):
        """Admittance of each branch at the follower's output and gate, the
        mixer port among the output's rows, and the stage built back from
        them."""
        mixer = {"mixer_p": (node["out_p"] - node["out_n"]) / MIXER_OHM + 1j * omega * MIXER_F * node["out_p"],
                 "mixer_n": (node["out_n"] - node["out_p"]) / MIXER_OHM + 1j * omega * MIXER_F * node["out_n"]}
        labels = [{source: label for name in FOLLOWER_OUT_NODES[side]
                   for source, label in self.probes.labels[name].items() if label != FOLLOWER_ROW}
                  for side in ("p", "n")]
        labels[0]["mixer_p"], labels[1]["mixer_n"] = "mixer", "mixer"
        out, out_kcl = admittance.differential({**currents, **mixer}, *labels, node["out_p"], node["out_n"])
        gate, gate_kcl = self.branch_rows(currents, (node["gate_p"], node["gate_n"]),
                                          ["follower:gate_p"], ["follower:gate_n"])
        for prefix, rows, order in (("yfol", out, FOLLOWER_OUT_BRANCHES), ("yfgate", gate, FOLLOWER_GATE_BRANCHES)):
            for label in sorted(rows, key=lambda label: (order + (label,)).index(label)):
                print(f"{prefix}_{label}_g_ms = {rows[label].g_ms:.4f}")
                print(f"{prefix}_{label}_b_ms = {rows[label].b_ms:.4f}")
        print(f"yfol_kcl = {out_kcl:.3g}")
        print(f"yfgate_kcl = {gate_kcl:.3g}")

        # The device's row holds its gm times the gate-source voltage, so the
        # stage's gain is that current over the other rows' admittance.
        loads = sum(row.siemens for label, row in out.items() if label != "device")
        print(f"yfol_load_g_ms = {loads.real * 1e3:.4f}")
        print(f"yfol_load_b_ms = {loads.imag * 1e3:.4f}")
        device = out["device"].siemens * (node["out_p"] - node["out_n"])
        transconductance = device / (node["gate_p"] - node["gate_n"] - node["out_p"] + node["out_n"])
        print(f"follower_gm_4g_ms = {abs(transconductance) * 1e3:.4f}")

    def branches(self, code, core_gain_db):
        """Admittance of each branch at out_core and at the cascode node at
        4 GHz, from one ac run at the state of the last gain reading, and
        the core gain built back from them."""
        if self.probes is None:
            raise SimulationError("the branches need the probed netlists")
        # every vector is saved: no save list is left after the walks
        self.run("option keepopinfo")
        self.run(f"ac lin 1 {CENTRE_HZ} {CENTRE_HZ}")
        omega = 2 * np.pi * float(np.real(self.session.vector("frequency"))[0])
        currents = {source: self.session.vector(f"v.{source}#branch")[0] for source in self.probes.sources()}
        voltage = {name: self.session.vector(f"v({node})")[0] for name, node in (
            ("out_p", "xlna.core_p"), ("out_n", "xlna.core_n"), ("cas_p", "xlna.xcore.drainp"),
            ("cas_n", "xlna.xcore.drainn"), ("gate_p", "xlna.xcore.gatep"), ("gate_n", "xlna.xcore.gaten"))}
        follower_v = {name: self.session.vector(f"v({path})")[0] for name, path in (
            ("out_p", "out_p"), ("out_n", "out_n"), ("gate_p", "xlna.xfollow.gate_p"),
            ("gate_n", "xlna.xfollow.gate_n"))}
        gm_op = self.device("sg13_lv_nmos", "gm", d="drainp", g="gatep")
        # the op under this run is the checked one
        key = (self.env["temp"], self.env["vdd"], code, False)
        self.compare_settled("branches", self.analysis_op(), self.settled[key][0])
        self.run("option keepopinfo=0")

        out_v = (voltage["out_p"], voltage["out_n"])
        # the top's rows on core_p, with the whole core among them
        self.branch_rows(currents, out_v, ["core_p"], ["core_n"])
        out, out_kcl = self.branch_rows(currents, out_v, OUT_NODES["p"], OUT_NODES["n"], skip=(CORE_ROW,))
        cascode, cascode_kcl = self.branch_rows(currents, (voltage["cas_p"], voltage["cas_n"]),
                                                ["drainp"], ["drainn"])
        for prefix, rows, order in (("yout", out, OUT_BRANCHES), ("ycas", cascode, CASCODE_BRANCHES)):
            for label in sorted(rows, key=lambda label: (order + (label,)).index(label)):
                row = rows[label]
                print(f"{prefix}_{label}_g_ms = {row.g_ms:.4f}")
                print(f"{prefix}_{label}_b_ms = {row.b_ms:.4f}")
        print(f"yout_kcl = {out_kcl:.3g}")
        print(f"ycas_kcl = {cascode_kcl:.3g}")

        self.follower_branches(currents, follower_v, omega)

        y_out = {label: row.siemens for label, row in out.items()}
        m2_current = y_out["m2"] * (voltage["out_p"] - voltage["out_n"])
        m1_current = cascode["m1"].siemens * (voltage["cas_p"] - voltage["cas_n"])
        share = abs(m2_current / m1_current)
        m1_gm = abs(m1_current / (voltage["gate_p"] - voltage["gate_n"]))
        load = 1 / sum(value for label, value in y_out.items() if label != "m2")
        capacitance = sum(value for label, value in y_out.items() if label not in ("m2", "load")).imag / omega
        rl = 1 / y_out["load"]
        resistance, inductance = rl.real, rl.imag / omega
        check = 20 * np.log10(m1_gm * share * abs(load))
        print(f"cascode_share_db = {20 * np.log10(share):.4f}")
        print(f"m1_gm_ms = {m1_gm * 1e3:.4f}")
        print(f"load_ohm = {abs(load):.4f}")
        print(f"load_deg = {np.degrees(np.angle(load)):.4f}")
        print(f"out_core_pf = {capacitance * 1e12:.4f}")
        print(f"load_r_ohm = {resistance:.4f}")
        print(f"load_l_nh = {inductance * 1e9:.4f}")
        print(f"load_m = {inductance / (resistance ** 2 * capacitance):.4f}")
        print(f"gm_over_wc = {gm_op / (omega * capacitance):.4f}")
        print(f"core_check_db = {check:.4f}")
        if abs(check - core_gain_db) > CORE_CHECK_DB:
            raise SimulationError(f"branches give {check:.4f} dB of core gain against "
                                  f"{core_gain_db:.4f} dB: the decomposition is wrong")


# =============================================================================
# Benches
# =============================================================================

def bench_gain(hold=None):
    bench = Bench("ac.sp", probed=True)
    code = bench.search()
    if hold is not None:
        code = hold
    bench.walk([(MID_CODE, False), (code, False)])
    bench.check_settled("mid", MID_CODE)
    print(f"untrimmed_db = {bench.gain_db()[1][0]:.4f}")
    bench.split_db("mid_")
    if hold is not None:
        print(f"held_code = {code}")
    bench.check_settled("held", code)
    print(f"gain_db = {bench.gain_db()[1][0]:.4f}")
    core_gain_db = bench.split_db()
    bench.branches(code, core_gain_db)
    bench.operating_point()


def bench_flatness():
    bench = Bench("ac.sp")
    code = bench.search()
    bench.walk([(code, False), (code, True)])
    bench.check_settled("held", code)
    frequency, gain = bench.gain_db(*CURVE_SWEEP)
    print(f"ripple_db = {rf.flatness_db(frequency, gain):.4f}")
    print(f"gain_3g1_db = {np.interp(3.1e9, frequency, gain):.4f}")
    print(f"gain_4g9_db = {np.interp(4.9e9, frequency, gain):.4f}")

    # both curves stay in the run folder for the datasheet plots
    bench.check_settled("low", code, low_range=True)
    _, low = bench.gain_db(*CURVE_SWEEP)
    np.savetxt(bench.env["dir"] / "gain_curve.csv", np.column_stack([frequency, gain, low]),
               delimiter=",", header="frequency_hz,gain_db,low_db", comments="")


def bench_range():
    bench = Bench("ac.sp")
    code = bench.search()
    bench.walk([(code, False), (code, True)])
    bench.check_settled("high", code)
    high = bench.gain_db()[1][0]
    bench.check_settled("low", code, low_range=True)
    low = bench.gain_db()[1][0]
    print(f"high_range_db = {high:.4f}")
    print(f"low_range_db = {low:.4f}")
    print(f"step_db = {high - low:.4f}")


def bench_noise():
    bench = Bench("ac.sp")
    code = bench.search()
    bench.check_settled("held", code)

    # source share of the output noise, from each side driven alone
    sweep = f"lin {NOISE_POINTS} {NOISE_BAND_HZ[0]} {NOISE_BAND_HZ[1]}"
    transfer = 0.0
    for driven, quiet in (("vacp", "vacn"), ("vacn", "vacp")):
        bench.run(f"alter {quiet} acmag=0")
        bench.run(f"alter {driven} acmag=1")
        bench.run(f"ac {sweep}")
        out = bench.session.vector("v(out_p)") - bench.session.vector("v(out_n)")
        transfer = transfer + np.abs(out) ** 2
    # The source resistors sit at the corner temperature, so their share is
    # taken out and put back at 290 K. An instance temp on a resistor is not
    # used because this ngspice adds it to the circuit temperature.
    boltzmann = 1.380649e-23
    source = 4 * boltzmann * (bench.env["temp"] + 273.15) * 50 * transfer
    standard = 4 * boltzmann * 290 * 50 * transfer

    frequency, total = bench.noise_spectrum("v(out_p,out_n)", "vacp", sweep)
    if not np.all((total > source) & (source > 0)):
        raise SimulationError("output noise not above the source share")
    nf = 10 * np.log10((total - source + standard) / standard)
    print(f"nf_db = {nf[centre_index(frequency)]:.4f}")
    np.savetxt(bench.env["dir"] / "nf_curve.csv", np.column_stack([frequency, nf]),
               delimiter=",", header="frequency_hz,nf_db", comments="")

    # contributors at 4 GHz
    parts, point = bench.noise_point("v(out_p,out_n)", "vacp")
    centre = centre_index(frequency)
    if not noise.agrees(point ** 2, total[centre]):
        raise SimulationError(f"4 GHz noise point ({point:.6g} V/sqrt(Hz)) off the sweep's "
                              f"{np.sqrt(total[centre]):.6g}")
    rules = (bench.block_noise_rules("lna_core", "xcore", CORE_NOISE)
             + bench.block_noise_rules("lna_follower", "xfollow", FOLLOWER_NOISE) + list(TOP_NOISE))
    shares = noise.split(parts, rules, point)
    if set(shares) != set(NOISE_GROUPS):
        raise SimulationError(f"noise groups {sorted(shares)} are not {sorted(NOISE_GROUPS)}")

    # The source resistors' share must match the one taken from the ac
    # transfer above, at the same temperature.
    resistors = sum(value ** 2 for name, value in parts.items()
                    if re.search(SOURCE_RESISTORS, name)) / point ** 2
    if abs(resistors - source[centre] / total[centre]) > SOURCE_AGREEMENT * resistors:
        raise SimulationError(f"source resistors carry {resistors:.4%} of the noise point, "
                              f"{source[centre] / total[centre]:.4%} from the ac transfer")
    for group in NOISE_GROUPS:
        print(f"noise_{group}_pct = {100 * shares[group]:.4f}")
    print(f"noise_follower_pct = {100 * sum(shares[group] for group in FOLLOWER_GROUPS):.4f}")


def bench_s11():
    bench = Bench("sparam.sp")
    code = bench.search()
    bench.walk([(code, False), (code, True)])
    curves = []
    for name, low_range in (("high", False), ("low", True)):
        bench.check_settled(name, code, low_range)
        differential, _ = rf.mixed_mode(bench.network(2.5e9, 5.5e9, 61))
        print(f"{name}_db = {rf.worst_s11_db(differential):.4f}")
        curves.append(differential.s_db[:, 0, 0])
    np.savetxt(bench.env["dir"] / "s11_curve.csv", np.column_stack([differential.f] + curves),
               delimiter=",", header="frequency_hz,high_db,low_db", comments="")


def bench_stability():
    bench = Bench("sparam.sp")
    code = bench.search()
    bench.walk([(code, False), (code, True)])
    for name, low_range in (("high", False), ("low", True)):
        bench.check_settled(name, code, low_range)
        modes = rf.mixed_mode(bench.network(0.1e9, 25e9, 20, sweep="dec"))
        for mode, network in zip(("dm", "cm"), modes):
            k, delta = rf.stability([network])
            print(f"k_{name}_{mode} = {k:.4f}")
            print(f"delta_{name}_{mode} = {delta:.4f}")
        k, delta = rf.stability(list(modes))
        print(f"k_{name} = {k:.4f}")
        print(f"delta_{name} = {delta:.4f}")


def write_pulse_source(folder, amplitude_v):
    starts = FIRST_PULSE_S + PULSE_PERIOD_S * np.arange(PULSE_COUNT)
    expression = pulse.spice_expression(starts, BITS, CARRIER_HZ, SIGMA_S, amplitude_v / 2)
    lines = ["* Generated by benches/lna_bench.py for this run, do not edit.",
             f"bpulsep pulse_p 0 v = {expression}",
             f"bpulsen pulse_n 0 v = -({expression})"]
    (folder / "pulse_source.spice").write_text("\n".join(lines) + "\n")
    return starts


def transient_bench(amplitude_v):
    starts = write_pulse_source(environment()["dir"], amplitude_v)
    return Bench("tran.sp"), starts


def bench_current():
    bench, _ = transient_bench(0.0)
    code = bench.search()
    bench.corner(code)
    # idle current after the ramp, from a transient
    bench.run("alterparam range_low_at=10")
    bench.run("alterparam range_high_at=20")
    for pin, bit in zip(PINS, trim.code_bits(code)):
        bench.run(f"alterparam {pin}={bit}")
    bench.run("reset")
    bench.run("tran 1n 3u")
    time = np.real(bench.session.vector("time"))
    supply = -np.real(bench.session.vector("i(vsupply)"))
    late = time >= 2.5e-6
    print(f"idd_ma = {supply[late].mean() * 1e3:.4f}")


def bench_tran(wave=False):
    bench, starts = transient_bench(SOURCE_V)
    code = bench.search()
    period = PULSE_PERIOD_S
    low_at = starts[7] + period / 2
    high_at = starts[15] + period / 2
    for pin, bit in zip(PINS, trim.code_bits(code)):
        bench.run(f"alterparam {pin}={bit}")
    bench.run(f"alterparam range_low_at={low_at:.6e}")
    bench.run(f"alterparam range_high_at={high_at:.6e}")
    bench.run(f"alterparam train_at={starts[0] - 5 * SIGMA_S:.6e}")
    bench.run("reset")
    stop = starts[-1] + 5e-9
    # No global maximum step: truncation error sets the step once the one
    # breakpoint at train_at has cut it ahead of the first pulse. At the
    # default trtol of 7 the carrier came out 0.65 dB low against a 10 ps
    # step; at 1 it lies within 0.02 dB for 4% of the points.
    bench.run("option trtol=1")
    bench.run(f"tran 0.5n {stop:.6e}")
    time = np.real(bench.session.vector("time"))
    out = np.real(bench.session.vector("v(out_p)") - bench.session.vector("v(out_n)"))
    print(f"points = {time.size}")

    if wave:
        core_common = np.real(bench.session.vector("v(xlna.core_p)") + bench.session.vector("v(xlna.core_n)")) / 2
        range_pin = np.real(bench.session.vector("v(range_lo)"))
        np.savetxt(bench.env["dir"] / "tran_wave.csv", np.column_stack([time, out, core_common, range_pin]),
                   delimiter=",", header="time_s,out_v,core_common_v,range_lo_v", comments="", fmt="%.6e")
    keep = time > starts[0] - 10e-9
    found, lag = pulse.amplitudes(time[keep], out[keep], starts, CARRIER_HZ, SIGMA_S)
    ranges = ["high"] * 8 + ["low"] * 8 + ["high"] * 8
    result = pulse.judge(found, BITS, ranges, SOURCE_V, FLOOR_DB)
    print(f"lag_ps = {lag * 1e12:.1f}")
    print(f"pulse_gain_db = {result['gain_db']['high']:.4f}")
    print(f"pulse_gain_low_db = {result['gain_db']['low']:.4f}")
    print(f"pulse_errors = {result['errors']}")


def bench_power_sweep():
    bench = Bench("tone.sp")
    code = bench.search()
    bench.walk([(code, False), (code, True)])
    rows = []
    for name, low_range in (("high", False), ("low", True)):
        bench.check_settled(name, code, low_range)
        print(f"small_signal_{name}_db = {bench.gain_db()[1][0]:.4f}")
        gains = []
        for power in SWEEP_DBM[name]:
            source_v = float(model.dbm_to_source_v(power))
            bench.powered_transient(code, low_range, source_v, f"2p {SWEEP_STOP_S:.3e} 0 2p")
            time = np.real(bench.session.vector("time"))
            out = np.real(bench.session.vector("v(out_p)") - bench.session.vector("v(out_n)"))
            found = tone.amplitude(time, out, CENTRE_HZ, SWEEP_STOP_S - SWEEP_WINDOW_S, SWEEP_STOP_S)
            bench.restore(code, low_range)
            gains.append(20 * np.log10(found / (source_v / 2)))
            rows.append((name, f"{power:.1f}", f"{gains[-1]:.4f}"))
        print(f"p1db_{name}_dbm = {tone.compression_point(SWEEP_DBM[name], gains):.4f}")
    with open(bench.env["dir"] / "power_sweep.csv", "w") as handle:
        handle.write("range,input_dbm,gain_db\n")
        handle.writelines(",".join(row) + "\n" for row in rows)


def bench_touchstone():
    bench = Bench("sparam.sp")
    code = bench.search()
    bench.walk([(code, False), (code, True)])
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    for name, low_range in (("high", False), ("low", True)):
        bench.check_settled(name, code, low_range)
        network = bench.network(*TOUCHSTONE_SWEEP)
        title = (f"tickpulse-lna {name} range, corner {corner}, trim code {code}, "
                 f"{bench.env['vdd']:g} V, {bench.env['temp']:g} C, schematic")
        path = rf.write_mixed_mode(network, bench.env["dir"] / f"tickpulse_{name}_{corner}", title)
        differential, _ = rf.mixed_mode(network)
        centre = centre_index(network.f)
        print(f"sdd21_{name}_db = {differential.s_db[centre, 1, 0]:.4f}")
        print(f"touchstone_{name}_points = {network.f.size}")
        if not path.is_file():
            raise SimulationError(f"{path} was not written")


BENCHES = {"gain": bench_gain, "flatness": bench_flatness, "range": bench_range,
           "noise": bench_noise, "s11": bench_s11, "stability": bench_stability,
           "current": bench_current, "tran": bench_tran, "power_sweep": bench_power_sweep,
           "touchstone": bench_touchstone}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--hold-code", type=int, choices=trim.CODES,
                        help="gain bench only: hold this code instead of the picked one")
    parser.add_argument("--wave", action="store_true",
                        help="tran bench only: write the waveform to tran_wave.csv")
    args = parser.parse_args()
    if args.hold_code is not None and args.bench != "gain":
        parser.error("--hold-code applies to the gain bench only")
    if args.wave and args.bench != "tran":
        parser.error("--wave applies to the tran bench only")
    try:
        if args.hold_code is not None:
            BENCHES[args.bench](hold=args.hold_code)
        elif args.wave:
            BENCHES[args.bench](wave=True)
        else:
            BENCHES[args.bench]()
        print(f"op_retries = {Bench.op_retries}")
    except (SimulationError, rf.ReadError, trim.TrimError, pulse.PulseError,
            tone.ToneError, noise.NoiseError, netlist.NetlistError,
            admittance.AdmittanceError) as error:
        sys.exit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
