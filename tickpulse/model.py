# =============================================================================
# model.py  Behavioural LNA model from fitted block runs
# =============================================================================
"""Gain, noise figure and compression of the LNA, cascaded from the input
network, the core and the follower, each fitted from its own block runs."""

import csv
import pathlib
import warnings

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN
from scipy.optimize import brentq, least_squares
from skrf.vectorFitting import VectorFitting

BAND_HZ      = (3.1e9, 4.9e9)
P1DB_HZ      = 4e9
SOURCE_OHM   = 100.0
LOAD_OHM     = 200.0
LOAD_FARAD   = 75e-15
NOISE_KELVIN = 290.0

BLOCKS = ("input", "core_high", "core_low", "follower")
RANGES = {"high": "core_high", "low": "core_low"}

Z_COLUMNS     = ("frequency_hz", "z11_re", "z11_im", "z12_re", "z12_im",
                 "z21_re", "z21_im", "z22_re", "z22_im")
NOISE_COLUMNS = ("frequency_hz", "termination", "zs_re", "zs_im", "out_psd_v2hz")
LEVEL_COLUMNS = ("input_v", "output_v")
TERMINATIONS  = ("short", "open", "resistor", "reactance")

# fit orders tried in turn, as (real poles, complex pairs)
FIT_ORDERS = ((1, 1), (1, 2), (2, 2), (2, 3), (3, 3), (3, 4), (4, 4))

# acceptance bounds
FIT_LIMIT            = 0.005      # worst relative Z error in the band
FIT_TARGET           = 0.0005     # error at which higher orders are not tried
LEAST_Z_POINTS       = 10
LEAST_LEVELS         = 3
LEVEL_FIT_DB         = 0.1        # worst miss of a level by the compression law
LEVEL_REACH          = 2.0        # largest amplitude, in largest measured levels
CORRELATION_ROUNDOFF = 1e-3       # negative eigenvalue allowed, of the trace


class ModelError(ValueError):
    """The block runs cannot give the figure."""


# =============================================================================
# Block run files
# =============================================================================

def read_table(path, columns, text=()):
    """Columns of a CSV file as arrays, float except those named in text."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file is missing")
    with open(path, newline="") as handle:
        lines = [(number, row) for number, row in enumerate(csv.reader(handle), start=1)
                 if any(cell.strip() for cell in row)]
    if not lines:
        raise ModelError(f"{path}: file is empty")

    header = [cell.strip() for cell in lines[0][1]]
    missing = [name for name in columns if name not in header]
    extra = [name for name in header if name not in columns]
    if missing:
        raise ModelError(f"{path}: column {', '.join(missing)} is missing")
    if extra:
        raise ModelError(f"{path}: unexpected column {', '.join(extra)}")
    if len(set(header)) != len(header):
        raise ModelError(f"{path}: a column is repeated")

    values = {name: [] for name in columns}
    for number, row in lines[1:]:
        if len(row) != len(header):
            raise ModelError(f"{path} line {number}: {len(row)} values for "
                             f"{len(header)} columns")
        for name, cell in zip(header, row):
            cell = cell.strip()
            if name in text:
                values[name].append(cell.lower())
                continue
            try:
                number_value = float(cell)
            except ValueError:
                raise ModelError(f"{path} line {number}: {name} value {cell!r} "
                                 f"is not a number") from None
            if not np.isfinite(number_value):
                raise ModelError(f"{path} line {number}: {name} value {cell!r} "
                                 f"is not finite")
            values[name].append(number_value)
    return {name: np.array(column) if name in text else np.array(column, dtype=float)
            for name, column in values.items()}


def read_z(path):
    table = read_table(path, Z_COLUMNS)
    frequency_hz = table["frequency_hz"]
    z = np.empty((frequency_hz.size, 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            name = f"z{row + 1}{column + 1}"
            z[:, row, column] = table[f"{name}_re"] + 1j * table[f"{name}_im"]
    return frequency_hz, z


def read_noise(path):
    table = read_table(path, NOISE_COLUMNS, text=("termination",))
    return (table["frequency_hz"], table["termination"],
            table["zs_re"] + 1j * table["zs_im"], table["out_psd_v2hz"])


def read_levels(path):
    table = read_table(path, LEVEL_COLUMNS)
    return table["input_v"], table["output_v"]


# =============================================================================
# Rational fit of a block
# =============================================================================

class RationalFit:
    """Vector fit of a block's Z-parameters, valid inside the sampled range.

    S is fitted rather than Z because Z has poles at dc (series capacitors)
    and large swings at open-circuit resonances. Each port's reference is
    the band's geometric mean of |Zii|, which keeps S near unity magnitude.
    """

    def __init__(self, frequency_hz, z, name="block", source=None):
        self.name = name
        label = source or name
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        z = np.asarray(z, dtype=complex)
        if z.shape != (frequency_hz.size, 2, 2):
            raise ModelError(f"{label}: Z must be one 2 x 2 matrix per frequency")
        if frequency_hz.size < LEAST_Z_POINTS:
            raise ModelError(f"{label}: {frequency_hz.size} Z points, fewer than "
                             f"{LEAST_Z_POINTS}")
        if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(z))):
            raise ModelError(f"{label}: Z has non-finite values")
        if frequency_hz[0] <= 0 or np.any(np.diff(frequency_hz) <= 0):
            raise ModelError(f"{label}: Z frequencies must be positive and increasing")
        if frequency_hz[0] > BAND_HZ[0] or frequency_hz[-1] < BAND_HZ[1]:
            raise ModelError(f"{label}: Z data do not span {BAND_HZ[0] / 1e9:g} to "
                             f"{BAND_HZ[1] / 1e9:g} GHz")
        band = (frequency_hz >= BAND_HZ[0]) & (frequency_hz <= BAND_HZ[1])
        if np.any(np.abs(z[band, 1, 0]) == 0):
            raise ModelError(f"{label}: Z21 is zero in the band")
        if np.any(np.abs(z[band, 0, 0]) == 0) or np.any(np.abs(z[band, 1, 1]) == 0):
            raise ModelError(f"{label}: Z11 or Z22 is zero in the band")

        self.frequency_hz = frequency_hz
        self.z0 = np.exp(np.mean(np.log(np.abs(z[band][:, [0, 1], [0, 1]])), axis=0))
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency_hz, unit="Hz"),
                               s=skrf.network.z2s(z, self.z0), z0=self.z0)

        # lowest order well inside the limit, else the best one tried
        best = None
        for real, complex_pairs in FIT_ORDERS:
            fit = VectorFitting(network)
            # Warnings on passivity and slow convergence are silenced, because
            # the band error below is what judges the fit.
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                fit.vector_fit(n_poles_real=real, n_poles_cmplx=complex_pairs)
            error = self._band_error(fit, frequency_hz[band], z[band])
            if best is None or error < best[0]:
                best = (error, fit, (real, complex_pairs))
            if error <= FIT_TARGET:
                break
        self.error, self._vector_fit, self.order = best
        if self.error > FIT_LIMIT:
            raise ModelError(f"{label}: poor rational fit, {100 * self.error:.2f} % error "
                             f"in the band against a limit of {100 * FIT_LIMIT:g} %")
        self.rms_error = float(self._vector_fit.get_rms_error())

    def _band_error(self, fit, frequency_hz, z):
        """Worst relative error of the fit, over Z11, Z21, Z22 and Z12's share of det Z.

        Z12 is judged by what it moves in det Z (Z12 Z21 against Z11 Z22),
        because it can be far below the other entries in an active block.
        """
        fitted = self._response(fit, frequency_hz)
        error = np.abs(fitted - z)
        own = error[:, [0, 1, 1], [0, 0, 1]] / np.abs(z[:, [0, 1, 1], [0, 0, 1]])
        reverse = error[:, 0, 1] * np.abs(z[:, 1, 0]) / np.abs(z[:, 0, 0] * z[:, 1, 1])
        return float(max(own.max(), reverse.max()))

    def _response(self, fit, frequency_hz):
        s = np.empty((frequency_hz.size, 2, 2), dtype=complex)
        for row in range(2):
            for column in range(2):
                s[:, row, column] = fit.get_model_response(row, column, frequency_hz)
        return skrf.network.s2z(s, self.z0)

    def z(self, frequency_hz):
        frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        low, high = self.frequency_hz[0], self.frequency_hz[-1]
        if np.any(frequency_hz < low * (1 - 1e-9)) or np.any(frequency_hz > high * (1 + 1e-9)):
            raise ModelError(f"{self.name}: fitted from {low / 1e9:g} to {high / 1e9:g} GHz "
                             f"only")
        return self._response(self._vector_fit, frequency_hz)

    def chain(self, frequency_hz):
        return chain_matrix(self.z(frequency_hz), self.name)


# =============================================================================
# Chain matrices and gain
# =============================================================================

def chain_matrix(z, name="block"):
    """ABCD matrices of Z-parameters (n x 2 x 2)."""
    z = np.asarray(z, dtype=complex)
    z21 = z[:, 1, 0]
    if np.any(np.abs(z21) == 0):
        raise ModelError(f"{name}: Z21 is zero, so there is no chain matrix")
    determinant = z[:, 0, 0] * z[:, 1, 1] - z[:, 0, 1] * z[:, 1, 0]
    return np.stack([np.stack([z[:, 0, 0], determinant], axis=-1),
                     np.stack([np.ones_like(z21), z[:, 1, 1]], axis=-1)], axis=-2) \
        / z21[:, None, None]


def cascade(*chains):
    total = chains[0]
    for chain in chains[1:]:
        total = total @ chain
    return total


def voltage_gain(chain, source_ohm, load_ohm):
    """VL / Vs of a chain from a source behind source_ohm into load_ohm."""
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 1 / (a + b / load_ohm + source_ohm * c + source_ohm * d / load_ohm)


def load_impedance(frequency_hz):
    return 1 / (1 / LOAD_OHM + 2j * np.pi * np.asarray(frequency_hz) * LOAD_FARAD)


# =============================================================================
# Noise
# =============================================================================

def noise_correlation(fit, frequency_hz, termination, zs, psd, name="block"):
    """Chain noise correlation matrix [[Sv, Svi], [Svi*, Si]] per noise frequency.

    Each termination gives one real equation in Sv, Si, Re Svi and Im Svi,
    so the four are solved together with the zs that was actually used.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    termination = np.asarray(termination)
    zs, psd = np.asarray(zs, dtype=complex), np.asarray(psd, dtype=float)
    if frequency_hz.size == 0:
        raise ModelError(f"{name}: no noise runs")
    if not all(np.all(np.isfinite(values)) for values in (frequency_hz, zs, psd)):
        raise ModelError(f"{name}: noise runs have non-finite values")
    if np.any(psd < 0):
        raise ModelError(f"{name}: negative noise PSD")
    unknown = sorted(set(termination) - set(TERMINATIONS))
    if unknown:
        raise ModelError(f"{name}: unknown termination {', '.join(unknown)}")

    correlations = {}
    for key in np.unique(np.round(frequency_hz)):
        rows = np.nonzero(np.round(frequency_hz) == key)[0]
        found = list(termination[rows])
        for kind in TERMINATIONS:
            if found.count(kind) != 1:
                state = "missing" if kind not in found else "repeated"
                raise ModelError(f"{name}: termination {kind} {state} at "
                                 f"{key / 1e9:g} GHz")
        if not fit.frequency_hz[0] <= key <= fit.frequency_hz[-1]:
            raise ModelError(f"{name}: noise run at {key / 1e9:g} GHz lies outside the "
                             f"fitted Z range")
        z = fit.z(key)[0]
        z11, z21 = z[0, 0], z[1, 0]

        # one equation per termination
        system, observed = [], []
        for row in rows:
            kind, source = termination[row], zs[row]
            if kind == "open":
                system.append([0, 1, 0, 0])
                observed.append(psd[row] / abs(z21) ** 2)
                continue
            if kind == "resistor" and source.real <= 0:
                raise ModelError(f"{name}: resistor termination without resistance "
                                 f"at {key / 1e9:g} GHz")
            if kind == "reactance" and source.imag == 0:
                raise ModelError(f"{name}: reactance termination without reactance "
                                 f"at {key / 1e9:g} GHz")
            system.append([1, abs(source) ** 2, 2 * source.real, 2 * source.imag])
            observed.append(psd[row] * abs(z11 + source) ** 2 / abs(z21) ** 2)
        try:
            sv, si, svi_re, svi_im = np.linalg.solve(np.array(system, dtype=float),
                                                     np.array(observed))
        except np.linalg.LinAlgError:
            raise ModelError(f"{name}: noise terminations at {key / 1e9:g} GHz do not "
                             f"determine the correlation matrix") from None
        correlation = np.array([[sv, svi_re + 1j * svi_im], [svi_re - 1j * svi_im, si]])

        # The bound leaves room for the Z fit's own error, which enters every
        # termination, and refuses the gross misfit of a garbled run.
        scale = np.diag([1, SOURCE_OHM])
        scaled = scale @ correlation @ scale
        least = np.linalg.eigvalsh(scaled)[0]
        if least < -CORRELATION_ROUNDOFF * abs(np.trace(scaled).real):
            raise ModelError(f"{name}: noise correlation matrix at {key / 1e9:g} GHz is "
                             f"not positive semi-definite")
        correlations[float(key)] = correlation
    return correlations


def cascade_noise(chains, correlations):
    """Correlation matrix at the first input of blocks in cascade."""
    total = correlations[0].copy()
    through = np.eye(2)
    for chain, correlation in zip(chains[:-1], correlations[1:]):
        through = through @ chain
        total = total + through @ correlation @ through.conj().T
    return total


def noise_factor(correlation, source_ohm=SOURCE_OHM):
    """F of a source at 290 K, from the equivalent input noise in series with it."""
    sv, svi, si = correlation[0, 0].real, correlation[0, 1], correlation[1, 1].real
    series = sv + abs(source_ohm) ** 2 * si + 2 * (np.conj(source_ohm) * svi).real
    return 1 + series / (4 * BOLTZMANN * NOISE_KELVIN * np.real(source_ohm))


# =============================================================================
# Compression
# =============================================================================

class Compression:
    """Rapp AM-AM law of one block, out = G a / (1 + (a / a_sat)^2p)^(1 / 2p)."""

    def __init__(self, input_v, output_v, name="block", source=None):
        self.name = name
        label = source or name
        input_v = np.asarray(input_v, dtype=float)
        output_v = np.asarray(output_v, dtype=float)
        if input_v.shape != output_v.shape or input_v.ndim != 1:
            raise ModelError(f"{label}: input and output levels differ in length")
        if input_v.size < LEAST_LEVELS:
            raise ModelError(f"{label}: {input_v.size} levels, fewer than {LEAST_LEVELS}")
        if not (np.all(np.isfinite(input_v)) and np.all(np.isfinite(output_v))):
            raise ModelError(f"{label}: levels have non-finite values")
        if np.any(input_v <= 0) or np.any(output_v <= 0):
            raise ModelError(f"{label}: levels must be positive")
        if np.any(np.diff(input_v) <= 0):
            raise ModelError(f"{label}: input levels must increase")

        # fit in logarithms from the smallest level's gain
        start = np.log([output_v[0] / input_v[0], input_v[-1], 1.0])
        lower = start + np.log([0.1, 0.01, 0.2])
        upper = start + np.log([10.0, 1000.0, 10.0])

        def misfit(parameters):
            return np.log(self._law(np.exp(parameters), input_v) / output_v)

        result = least_squares(misfit, start, bounds=(lower, upper), method="trf",
                               x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12)
        self.gain, self.saturation_v, self.sharpness = np.exp(result.x)
        self.worst_db = float(20 / np.log(10) * np.abs(result.fun).max())
        if self.worst_db > LEVEL_FIT_DB:
            raise ModelError(f"{label}: compression law misses a level by "
                             f"{self.worst_db:.2f} dB, more than {LEVEL_FIT_DB:g} dB")
        self.largest_v = float(input_v[-1])

    @staticmethod
    def _law(parameters, amplitude_v):
        gain, saturation_v, sharpness = parameters
        return gain * amplitude_v / (1 + (amplitude_v / saturation_v) ** (2 * sharpness)) \
            ** (1 / (2 * sharpness))

    def factor(self, amplitude_v):
        """out / (G a) at an input amplitude."""
        amplitude_v = np.asarray(amplitude_v, dtype=float)
        return (1 + (amplitude_v / self.saturation_v) ** (2 * self.sharpness)) \
            ** (-1 / (2 * self.sharpness))

    def p1db_input_v(self):
        """Input amplitude of this block alone at 1 dB compression."""
        power = 2 * self.sharpness
        amplitude_v = self.saturation_v * (10 ** (power / 20) - 1) ** (1 / power)
        if amplitude_v > LEVEL_REACH * self.largest_v:
            raise ModelError(f"{self.name}: 1 dB point lies beyond {LEVEL_REACH:g} x "
                             f"the largest level")
        return float(amplitude_v)


# =============================================================================
# Blocks and the LNA
# =============================================================================

class Block:
    """One fitted block with its noise and, when active, its compression."""

    def __init__(self, name, fit, correlations=None, compression=None):
        self.name = name
        self.fit = fit
        self.correlations = correlations or {}
        self.compression = compression

    @classmethod
    def from_data(cls, name, frequency_hz, z, noise=None, levels=None):
        fit = RationalFit(frequency_hz, z, name)
        correlations = None if noise is None else noise_correlation(fit, *noise, name)
        compression = None if levels is None else Compression(*levels, name)
        return cls(name, fit, correlations, compression)

    @classmethod
    def from_runs(cls, folder, name):
        if name not in BLOCKS:
            raise ModelError(f"unknown block {name}")
        folder = pathlib.Path(folder)
        z_path, noise_path = folder / f"{name}_z.csv", folder / f"{name}_noise.csv"
        fit = RationalFit(*read_z(z_path), name, str(z_path))
        correlations = noise_correlation(fit, *read_noise(noise_path), str(noise_path))

        # the input network is passive, so it is taken as linear
        compression = None
        if name != "input":
            levels_path = folder / f"{name}_levels.csv"
            compression = Compression(*read_levels(levels_path), name, str(levels_path))
        return cls(name, fit, correlations, compression)

    def chain(self, frequency_hz):
        return self.fit.chain(frequency_hz)

    def correlation(self, frequency_hz):
        key = float(np.round(frequency_hz))
        if key not in self.correlations:
            raise ModelError(f"{self.name}: no noise run at {frequency_hz / 1e9:g} GHz")
        return self.correlations[key]


class Lna:
    """One gain range: source, input network, core, follower and mixer load."""

    def __init__(self, input_block, core, follower):
        self.blocks = (input_block, core, follower)
        self.core, self.follower = core, follower

    @classmethod
    def from_runs(cls, folder, range_name):
        if range_name not in RANGES:
            raise ModelError(f"unknown range {range_name}, expected high or low")
        return cls(*(Block.from_runs(folder, name)
                     for name in ("input", RANGES[range_name], "follower")))

    def chain(self, frequency_hz):
        return cascade(*(block.chain(frequency_hz) for block in self.blocks))

    def gain_db(self, frequency_hz):
        """Small-signal gain 2 VL / Vs in dB."""
        frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        gain = 2 * voltage_gain(self.chain(frequency_hz), SOURCE_OHM,
                                load_impedance(frequency_hz))
        return 20 * np.log10(np.abs(gain))

    def noise_frequencies_hz(self):
        shared = set.intersection(*(set(block.correlations) for block in self.blocks))
        return np.array(sorted(shared))

    def nf_db(self, frequency_hz):
        """Noise figure in dB, at the frequencies of the noise runs only."""
        frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        shared = self.noise_frequencies_hz()
        figures = []
        for frequency in frequency_hz:
            nearest = shared[np.argmin(np.abs(shared - frequency))] if shared.size else np.nan
            if not abs(nearest - frequency) <= 1:
                listed = ", ".join(f"{value / 1e9:g}" for value in shared) or "none"
                raise ModelError(f"no noise runs at {frequency / 1e9:g} GHz, only at "
                                 f"{listed} GHz")
            chains = [block.chain(nearest)[0] for block in self.blocks]
            correlations = [block.correlation(nearest) for block in self.blocks]
            figures.append(10 * np.log10(noise_factor(cascade_noise(chains, correlations))))
        return np.array(figures)

    # large signal at 4 GHz

    def _transfers(self):
        """Gate over Vs, core output over gate, load over core output."""
        chains = [block.chain(P1DB_HZ)[0] for block in self.blocks]
        load = np.array([1, 1 / load_impedance(P1DB_HZ)])
        core_out = chains[2] @ load
        gate = chains[1] @ core_out
        source = chains[0] @ gate
        vs = source[0] + SOURCE_OHM * source[1]
        return abs(gate[0] / vs), abs(core_out[0] / gate[0]), abs(1 / core_out[0])

    def _compression(self):
        for block in (self.core, self.follower):
            if block.compression is None:
                raise ModelError(f"{block.name}: no levels run")
        return self.core.compression, self.follower.compression

    def _amplitudes(self, source_v):
        core, follower = self._compression()
        gate_ratio, core_ratio, _ = self._transfers()
        gate_v = gate_ratio * source_v
        core_v = core_ratio * gate_v * core.factor(gate_v)
        return gate_v, core_v, core.factor(gate_v) * follower.factor(core_v)

    def _reach(self):
        """Largest Vs within reach of every block's levels, and the block that sets it."""
        core, follower = self._compression()
        reach_v = LEVEL_REACH * core.largest_v / self._transfers()[0]
        limit_v = LEVEL_REACH * follower.largest_v
        if self._amplitudes(reach_v)[1] <= limit_v:
            return reach_v, core.name
        reach_v = brentq(lambda source_v: self._amplitudes(source_v)[1] - limit_v,
                         0, reach_v, xtol=1e-15, rtol=1e-12)
        return reach_v, follower.name

    def gain_at_power_db(self, power_dbm):
        """Gain at 4 GHz against the source's available power."""
        power_dbm = np.atleast_1d(np.asarray(power_dbm, dtype=float))
        source_v = dbm_to_source_v(power_dbm)
        reach_v, name = self._reach()
        if np.any(source_v > reach_v * (1 + 1e-9)):
            raise ModelError(f"{name}: input power beyond {source_v_to_dbm(reach_v):.2f} dBm "
                             f"drives it past {LEVEL_REACH:g} x its largest level")
        return self.gain_db(P1DB_HZ)[0] + 20 * np.log10(self._amplitudes(source_v)[2])

    def p1db_dbm(self):
        """Input power at 4 GHz where the gain is 1 dB below small signal."""
        reach_v, name = self._reach()
        target = 10 ** (-1 / 20)
        if self._amplitudes(reach_v)[2] > target:
            raise ModelError(f"{name}: 1 dB point lies beyond {LEVEL_REACH:g} x its "
                             f"largest level")
        source_v = brentq(lambda value: self._amplitudes(value)[2] - target,
                          0, reach_v, xtol=1e-15, rtol=1e-12)
        return float(source_v_to_dbm(source_v))

    def compression_curve(self, below_db=20.0, step_db=0.25):
        """Input power and gain from below_db under P1dB up to the reach of the runs."""
        reach_dbm = source_v_to_dbm(self._reach()[0])
        power_dbm = np.arange(self.p1db_dbm() - below_db, reach_dbm, step_db)
        return power_dbm, self.gain_at_power_db(power_dbm)


def dbm_to_source_v(power_dbm):
    """Open-circuit peak Vs whose available power is power_dbm."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def source_v_to_dbm(source_v):
    return 10 * np.log10(np.asarray(source_v) ** 2 / (8 * SOURCE_OHM) / 1e-3)
