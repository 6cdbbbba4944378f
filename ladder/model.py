"""Model of the leapfrog's gain error, cutoff error, mismatch and noise, from its blocks' parameters.

Each state node k (V2, V3, V4) obeys

    Y_k(f) V_k = sum over the units u that drive k of  s_u n_u gm_u(f) V_r(u)

with Y_k(f) = G_k(f) + j 2 pi f C_k(f) the node's own admittance, s_u the unit's sign (crossed units
read minus), n_u the units that share the input pair, r(u) the state or the input that they read, and
gm_u(f) = gm_u exp(j phi_u f / 20 kHz) T_u(f) a unit's transconductance with its excess phase and the
transfer T_u of the path from the state to its pair (the gates that test_en switches, and the source
resistance at the input; 1 where the pair sits on the state). Output noise power is the sum over the
units of |gm_u(f) Z_k4(f)|^2 (n_u S_u(f) + n_u^2 P_u(f)), where Z_k4 is the transimpedance from node k
to V4, S_u a unit's own input-referred density and P_u the noise that its path brings to the pair.
"""

import json
import math
import numbers
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import measure

STATES = ("V2", "V3", "V4")
OUTPUT = "V4"
INPUT = "input"
PHASE_HZ = 20e3
GRID = np.logspace(1, 6, 201)


class ModelError(ValueError):
    pass


def _finite(value, name, least="zero"):
    """A finite real: above zero, at least zero, or of either sign (least is positive, zero or None)."""
    if isinstance(value, (bool, str)) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    if least == "positive" and value <= 0 or least == "zero" and value < 0:
        raise ModelError(f"{name} must be {'above' if least == 'positive' else 'at least'} zero, not {value!r}")
    return float(value)


def _axis(frequency, *columns):
    """Checked frequencies and columns of a table."""
    frequency = np.asarray(frequency, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if frequency.ndim != 1 or len(frequency) < 2 or any(column.shape != frequency.shape for column in columns):
        raise ModelError("a table needs frequencies and values of one length, two or more")
    if not all(np.all(np.isfinite(values)) for values in [frequency] + columns):
        raise ModelError("a table holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("a table's frequencies must rise from above zero")
    return frequency, columns


def _interpolate(table_frequency, values, frequency):
    """Linear in log frequency, never extrapolated."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = table_frequency[0], table_frequency[-1]
    if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
        raise ModelError(f"the table covers {low:g} to {high:g} Hz only")
    return np.interp(np.log10(frequency), np.log10(table_frequency), values)


@dataclass(frozen=True)
class Table:
    """A conductance, capacitance or noise density against frequency, none below zero."""
    frequency: tuple
    values: tuple

    def __post_init__(self):
        _, (values,) = _axis(self.frequency, self.values)
        if np.any(values < 0):
            raise ModelError("a table of conductance, capacitance or noise can't go below zero")

    def __call__(self, frequency):
        return _interpolate(np.asarray(self.frequency, dtype=float), np.asarray(self.values, dtype=float), frequency)


@dataclass(frozen=True)
class Transfer:
    """A complex ratio against frequency, by its real and imaginary parts."""
    frequency: tuple
    real: tuple
    imaginary: tuple

    def __post_init__(self):
        _axis(self.frequency, self.real, self.imaginary)

    def __call__(self, frequency):
        axis = np.asarray(self.frequency, dtype=float)
        return (_interpolate(axis, np.asarray(self.real, dtype=float), frequency)
                + 1j * _interpolate(axis, np.asarray(self.imaginary, dtype=float), frequency))


def _quantity(value, name, least="zero"):
    """A constant or a Table, checked, as a function of frequency."""
    if isinstance(value, Table):
        return value
    constant = _finite(value, name, least)
    return lambda frequency: np.full(np.shape(frequency), constant)


@dataclass(frozen=True)
class Node:
    name: str
    capacitance: object
    conductance: object = 0.0

    def __post_init__(self):
        if self.name not in STATES:
            raise ModelError(f"a node is one of {STATES}, not {self.name!r}")
        _quantity(self.capacitance, f"{self.name}'s capacitance", "positive")
        _quantity(self.conductance, f"{self.name}'s conductance")

    def admittance(self, frequency):
        capacitance = _quantity(self.capacitance, "capacitance", "positive")(frequency)
        conductance = _quantity(self.conductance, "conductance")(frequency)
        return conductance + 2j * np.pi * np.asarray(frequency) * capacitance


@dataclass(frozen=True)
class Noise:
    """Input-referred density of one unit in V^2/Hz: thermal + flicker / f, or a table of it."""
    thermal: float = 0.0
    flicker: float = 0.0
    table: Table = None

    def __post_init__(self):
        _finite(self.thermal, "the thermal density")
        _finite(self.flicker, "the flicker coefficient")
        if self.table is not None and (self.thermal or self.flicker):
            raise ModelError("a unit's noise is a table or its two terms, not both")

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if self.table is not None:
            return self.table(frequency)
        return self.thermal + self.flicker / frequency


@dataclass(frozen=True)
class Unit:
    name: str
    node: str
    reads: str
    sign: int
    gm: float
    phase_deg: float = 0.0
    count: int = 1
    noise: Noise = field(default_factory=Noise)
    loop: bool = False
    path: Transfer = None
    path_noise: Table = None

    def __post_init__(self):
        if self.node not in STATES:
            raise ModelError(f"{self.name} drives {self.node!r}, not a state")
        if self.reads not in STATES + (INPUT,):
            raise ModelError(f"{self.name} reads {self.reads!r}, neither a state nor the input")
        if self.sign not in (1, -1) or isinstance(self.sign, bool):
            raise ModelError(f"{self.name}'s sign must be +1 or -1, not {self.sign!r}")
        _finite(self.gm, f"{self.name}'s gm", "positive")
        _finite(self.phase_deg, f"{self.name}'s phase", None)
        if isinstance(self.count, bool) or not isinstance(self.count, numbers.Integral) or self.count < 1:
            raise ModelError(f"{self.name}'s count must be a whole number of at least 1, not {self.count!r}")

    def transconductance(self, frequency):
        """One unit's gm with its excess phase, which grows in proportion to frequency."""
        return self.gm * np.exp(1j * np.radians(self.phase_deg) * np.asarray(frequency) / PHASE_HZ)

    def reading(self, frequency):
        """gm from the state that the unit reads, through the path to its pair where there is one."""
        path = 1.0 if self.path is None else self.path(frequency)
        return self.transconductance(frequency) * path

    def noise_power(self, frequency, transfer):
        """Output noise power of the units on the pair: each unit's own noise, independent, and the
        path's noise, which the units share."""
        gain = np.abs(self.transconductance(frequency) * transfer) ** 2
        shared = 0.0 if self.path_noise is None else self.count ** 2 * self.path_noise(frequency)
        return gain * (self.count * self.noise.density(frequency) + shared)


@dataclass(frozen=True)
class Ladder:
    nodes: tuple
    units: tuple

    def __post_init__(self):
        names = [node.name for node in self.nodes]
        if sorted(names) != sorted(STATES):
            raise ModelError(f"the ladder needs the nodes {STATES} once each, not {names}")
        if len({unit.name for unit in self.units}) != len(self.units):
            raise ModelError("two units share a name")
        if not any(unit.reads == INPUT for unit in self.units):
            raise ModelError("no unit reads the input")
        if not any(unit.node == OUTPUT for unit in self.units):
            raise ModelError(f"no unit drives {OUTPUT}")

    def _system(self, frequency):
        """The state equations at each frequency: M x = b Vin, x = (V2, V3, V4)."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
            raise ModelError("frequencies must be finite and above zero")
        index = {name: k for k, name in enumerate(STATES)}
        matrix = np.zeros((len(frequency), 3, 3), dtype=complex)
        drive = np.zeros((len(frequency), 3), dtype=complex)
        for node in self.nodes:
            matrix[:, index[node.name], index[node.name]] += node.admittance(frequency)
        for unit in self.units:
            current = unit.sign * unit.count * unit.reading(frequency)
            if unit.reads == INPUT:
                drive[:, index[unit.node]] += current
            else:
                matrix[:, index[unit.node], index[unit.reads]] -= current
        return frequency, matrix, drive

    def response(self, frequency):
        """V4 over the differential input."""
        frequency, matrix, drive = self._system(frequency)
        states = np.linalg.solve(matrix, drive[..., None])[..., 0]
        return states[:, STATES.index(OUTPUT)]

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.response(frequency)))

    def transimpedance(self, frequency):
        """{node: V4 over a differential current into that node}."""
        frequency, matrix, _ = self._system(frequency)
        inverse = np.linalg.inv(matrix)
        return {name: inverse[:, STATES.index(OUTPUT), k] for k, name in enumerate(STATES)}

    def edge(self, low=10.0, high=1e6, points=2001, level_db=-1.0):
        """The first frequency at which the gain falls through level_db (absolute), to 1e-12."""
        grid = np.logspace(math.log10(low), math.log10(high), points)
        gain = self.gain_db(grid)
        if gain[0] < level_db:
            raise ModelError(f"the gain starts at {gain[0]:.3f} dB, already below {level_db} dB")
        below = np.nonzero(gain < level_db)[0]
        if len(below) == 0:
            raise ModelError(f"the gain never falls below {level_db} dB")
        lower, upper = grid[below[0] - 1], grid[below[0]]
        while upper / lower - 1 > 1e-13:
            middle = math.sqrt(lower * upper)
            if self.gain_db([middle])[0] < level_db:
                upper = middle
            else:
                lower = middle
        return math.sqrt(lower * upper)

    def swept_edge(self, frequency=GRID, level_db=-1.0):
        """The edge read from the gain at swept frequencies, as the benches read the transistors'."""
        return measure.edge(frequency, self.gain_db(frequency), level_db)

    def gain_error_db(self, frequency=GRID[0]):
        """Gain at the lowest frequency of the sweep, where the ideal ladder gives exactly 0 dB."""
        return float(self.gain_db([frequency])[0])

    def unit_noise(self, frequency):
        """{unit: its output noise density squared, V^2/Hz}, each carried by its own transfer."""
        transfer = self.transimpedance(frequency)
        return {unit.name: unit.noise_power(frequency, transfer[unit.node]) for unit in self.units}

    def output_noise(self, frequency):
        """Output noise density, V per root hertz, of every unit and every path."""
        return np.sqrt(sum(self.unit_noise(frequency).values()))

    def integrated_noise(self, frequency, low_hz=100.0, high_hz=100e3):
        return measure.integrated_noise(frequency, self.output_noise(frequency), low_hz, high_hz)

    def scaled(self, name, factor):
        """The ladder with one unit's gm scaled."""
        if not any(unit.name == name for unit in self.units):
            raise ModelError(f"no unit {name!r}")
        units = tuple(replace(unit, gm=unit.gm * factor) if unit.name == name else unit for unit in self.units)
        return replace(self, units=units)

    def edge_sensitivity(self, step=1e-4):
        """{unit: d ln(edge) / d ln(gm)} of one of the units that share a pair."""
        edge = self.edge()
        found = {}
        for unit in self.units:
            up, down = self.scaled(unit.name, 1 + step).edge(), self.scaled(unit.name, 1 - step).edge()
            found[unit.name] = math.log(up / down) / math.log((1 + step) / (1 - step)) / unit.count
        return found, edge

    def loop_sensitivity(self):
        """{unit: d ln(f_osc) / d ln(gm)} of the self-test loop, two integrators in a ring whose
        frequency is the root of the product of their gm over C: a half each."""
        loop = [unit for unit in self.units if unit.loop]
        if (len(loop) != 2 or any(unit.node == unit.reads for unit in loop)
                or {unit.node for unit in loop} != {unit.reads for unit in loop}):
            raise ModelError("the self-test loop must be two units, each reading the other's node")
        return {unit.name: (0.5 / unit.count if unit.loop else 0.0) for unit in self.units}

    def scaled_node(self, name, factor):
        """The ladder with one node's capacitance scaled."""
        if not any(node.name == name for node in self.nodes):
            raise ModelError(f"no node {name!r}")
        factor = _finite(factor, "the factor", "positive")

        def scale(node):
            capacitance = node.capacitance
            if isinstance(capacitance, Table):
                capacitance = Table(capacitance.frequency, tuple(value * factor for value in capacitance.values))
            else:
                capacitance = capacitance * factor
            return replace(node, capacitance=capacitance)
        return replace(self, nodes=tuple(scale(node) if node.name == name else node for node in self.nodes))

    def capacitance_sensitivity(self, step=1e-4):
        """{node: d ln(edge) / d ln(C)}."""
        found = {}
        for node in self.nodes:
            up, down = self.scaled_node(node.name, 1 + step).edge(), self.scaled_node(node.name, 1 - step).edge()
            found[node.name] = math.log(up / down) / math.log((1 + step) / (1 - step))
        return found

    def mismatch(self, gm_sigma, common_sigma=0.0, capacitance_sigma=None):
        """Sigma of the edge and of the count error (predicted less simulated edge), both relative.

        Each unit's gm spreads on its own by gm_sigma, every unit's gm moves together by common_sigma (the
        bias that they share), and each node's capacitance spreads by capacitance_sigma[node], all relative
        and independent. The count follows the loop's two units and C1 and C2, each by a half, so a spread
        that every unit shares moves the count and the edge alike and leaves the count error.
        """
        gm_sigma = _finite(gm_sigma, "the spread of gm")
        common_sigma = _finite(common_sigma, "the common spread of gm")
        capacitance_sigma = capacitance_sigma or {}
        if not set(capacitance_sigma) <= set(STATES):
            raise ModelError(f"capacitance spreads are given for nodes {sorted(capacitance_sigma)}, not {STATES}")
        edge, _ = self.edge_sensitivity()
        loop = self.loop_sensitivity()
        counts = {unit.name: unit.count for unit in self.units}
        edge_power = gm_sigma ** 2 * sum(counts[name] * edge[name] ** 2 for name in edge)
        count_power = gm_sigma ** 2 * sum(counts[name] * (loop[name] - edge[name]) ** 2 for name in edge)
        edge_power += common_sigma ** 2 * sum(counts[name] * edge[name] for name in edge) ** 2
        count_power += common_sigma ** 2 * sum(counts[name] * (loop[name] - edge[name]) for name in edge) ** 2
        if capacitance_sigma:
            nodes = self.capacitance_sensitivity()
            loop_nodes = {unit.node for unit in self.units if unit.loop}
            for name, sigma in capacitance_sigma.items():
                sigma = _finite(sigma, f"the spread of {name}'s capacitance")
                edge_power += (sigma * nodes[name]) ** 2
                count_power += (sigma * ((-0.5 if name in loop_nodes else 0.0) - nodes[name])) ** 2
        return math.sqrt(edge_power), math.sqrt(count_power)


def _table(found, frequency_key, values_key, scale=1.0):
    return Table(tuple(found[frequency_key]), tuple(np.asarray(found[values_key], dtype=float) * scale))


def from_parameters(found):
    """The ladder from the block parameters that bench model writes (model_parameters.json)."""
    def unit(settings):
        path = path_noise = None
        if settings.get("path_frequency_hz") is not None:
            path = Transfer(tuple(settings["path_frequency_hz"]), tuple(settings["path_real"]),
                            tuple(settings["path_imaginary"]))
            path_noise = _table(settings, "path_noise_frequency_hz", "path_noise_v2_per_hz")
        return Unit(settings["name"], settings["node"], settings["reads"], settings["sign"], settings["gm_s"],
                    settings["phase_deg"], settings["count"],
                    Noise(table=_table(settings, "noise_frequency_hz", "noise_v2_per_hz")), settings["loop"],
                    path, path_noise)

    try:
        nodes = tuple(Node(node["name"], _table(node, "frequency_hz", "capacitance_f"),
                           _table(node, "frequency_hz", "conductance_s")) for node in found["nodes"])
        return Ladder(nodes, tuple(unit(settings) for settings in found["units"]))
    except (KeyError, TypeError) as error:
        raise ModelError(f"the block parameters lack or garble {error}") from None


def load(path):
    try:
        return from_parameters(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"no block parameters to read: {error}") from None
