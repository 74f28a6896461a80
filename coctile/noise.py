import math
import re
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
KINDS = ("vco", "pump", "reference", "divider")
GRID = 64


def _array(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise ValueError(f"{name} must be one-dimensional with at least {least} values, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return values


def _edges(edges, least):
    edges = _array(edges, "edges", least)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not in increasing order")
    return edges


def kick_shifts(edges, kicks, affected=3, clean=2):
    """Phase in cycles and edge shift in seconds of each kick, against the kick-free periods either side.

    The periods that hold a kick and the affected - 1 after it carry its effect; a line through the
    clean periods before and after it gives what they would have been without it, and the shift is
    the sum of the differences, positive when the later edges come late."""
    edges = _edges(edges, 4)
    kicks = _array(kicks, "kicks")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kicks are not in increasing order")
    periods = np.diff(edges)
    holder = np.searchsorted(edges, kicks, side="right") - 1
    if np.any(holder < 0) or np.any(holder + affected > len(periods)):
        raise ValueError("a kick lies outside the edges or too near their end to be read")
    touched = np.zeros(len(periods), dtype=int)
    for index in holder:
        touched[index:index + affected] += 1
    if np.any(touched > 1):
        raise ValueError(f"two kicks lie within {affected} periods, so one has no clean periods before the next")
    phases, shifts = [], []
    for index, time in zip(holder, kicks):
        span = np.arange(index, index + affected)
        before = [n for n in range(index - 1, -1, -1) if touched[n] == 0][:clean]
        after = [n for n in range(index + affected, len(periods)) if touched[n] == 0][:clean]
        if len(before) < clean or len(after) < clean:
            raise ValueError(f"the kick at {time:.6g} s has fewer than {clean} clean periods on a side")
        # the clean periods must be the kick's own neighbours, not periods beyond the next kick
        if index - before[-1] > clean + affected or after[-1] - index >= 2 * affected + clean:
            raise ValueError(f"the kick at {time:.6g} s has no clean periods beside it")
        reference = np.array(before + after)
        fit = np.polyfit(reference, periods[reference], 1)
        expected = np.polyval(fit, span)
        phases.append((time - edges[index]) / np.polyval(fit, index))
        shifts.append(float(np.sum(periods[span] - expected)))
    return np.array(phases), np.array(shifts)


def phase_shift(shift, period):
    """Phase in radians of an edge shift in seconds; an early edge is a phase advance."""
    return -2 * math.pi * np.asarray(shift, dtype=float) / float(period)


def resample(phases, values, points=GRID):
    """Samples at scattered phases (cycles) on an even grid over one cycle, by periodic linear interpolation."""
    phases = _array(phases, "phases", 3) % 1.0
    values = _array(values, "values", 3)
    if len(phases) != len(values):
        raise ValueError(f"{len(phases)} phases and {len(values)} values")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two samples share one phase")
    if np.max(np.diff(np.concatenate([phases, [phases[0] + 1]]))) > 0.25:
        raise ValueError("the samples leave a quarter of the cycle or more without a point")
    grid = np.arange(points) / points
    return grid, np.interp(grid, phases, values, period=1.0)


def rms(values):
    values = _array(values, "values")
    return float(np.sqrt(np.mean(values ** 2)))


def dc(values):
    return float(np.mean(_array(values, "values")))


def modulation(density):
    """Noise modulation function: the rms current at each phase as a share of its largest."""
    density = _array(density, "density")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    peak = density.max()
    if peak <= 0:
        raise ValueError("the noise density is zero at every phase")
    return np.sqrt(density / peak)


def effective(isf, density):
    """ISF times NMF on one grid, and the peak density that the product is referred to."""
    isf = _array(isf, "isf")
    density = _array(density, "density")
    if len(isf) != len(density):
        raise ValueError(f"the ISF has {len(isf)} phases and the density {len(density)}")
    return isf * modulation(density), float(density.max())


def white_phase_noise(sensitivity, density, frequency):
    """S_phi in rad^2/Hz, single-sided, of a white current source at one node.

    sensitivity is the phase shift per kick charge (rad/C, that is ISF / qmax) and density the
    single-sided current density (A^2/Hz), both on one even phase grid."""
    effective_isf, peak = effective(sensitivity, density)
    frequency = np.asarray(frequency, dtype=float)
    return rms(effective_isf) ** 2 * peak / (2 * math.pi * frequency) ** 2


def flicker_phase_noise(sensitivity, coefficient, exponent, frequency):
    """S_phi in rad^2/Hz of a flicker current of density coefficient / f^exponent, through the dc of the effective ISF."""
    effective_isf, peak = effective(sensitivity, coefficient)
    frequency = np.asarray(frequency, dtype=float)
    return dc(effective_isf) ** 2 * peak * frequency ** -float(exponent) / (2 * math.pi * frequency) ** 2


def fm_phase_noise(gain, voltage_density, frequency):
    """S_phi in rad^2/Hz from a voltage density (V^2/Hz) on a node of frequency gain (Hz/V)."""
    frequency = np.asarray(frequency, dtype=float)
    return float(gain) ** 2 * np.asarray(voltage_density, dtype=float) / frequency ** 2


def sampled_phase_noise(sigma, rate, carrier):
    """Flat S_phi in rad^2/Hz of independent edge timing errors of sigma seconds, rate edges a second, at carrier Hz."""
    return 2 * (2 * math.pi * carrier * float(sigma)) ** 2 / float(rate)


def dbc(phase_noise):
    """L(f) in dBc/Hz of a single-sided S_phi."""
    return 10 * np.log10(np.asarray(phase_noise, dtype=float) / 2)


def from_dbc(level):
    return 2 * 10 ** (np.asarray(level, dtype=float) / 10)


def spectrum(frequency, density):
    """Checked (frequency, density) arrays of a sampled spectrum."""
    frequency = _array(frequency, "frequency", 2)
    density = _array(density, "density", 2)
    if len(frequency) != len(density):
        raise ValueError(f"{len(frequency)} frequencies and {len(density)} densities")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if np.any(density < 0):
        raise ValueError("a density is negative")
    return frequency, density


def white_and_flicker(frequency, density):
    """(white, flicker coefficient at 1 Hz, exponent) of a sampled current density.

    The white level is the density at the highest frequency and the flicker line is fitted, in log-log,
    to the excess over the white level at the points where it is at least ten times that level."""
    frequency, density = spectrum(frequency, density)
    white = float(density[-1])
    excess = density - white
    use = excess > 10 * white
    if use.sum() < 2:
        return white, 0.0, 1.0
    slope, intercept = np.polyfit(np.log10(frequency[use]), np.log10(excess[use]), 1)
    return white, float(10 ** intercept), float(-slope)


@dataclass
class Source:
    kind: str
    frequency: list = field(default_factory=list)
    density: list = field(default_factory=list)
    about: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"no source kind {self.kind!r}; there are {', '.join(KINDS)}")
        spectrum(self.frequency, self.density)

    def psd(self, f):
        """The density at f, interpolated in log-log and carried beyond the ends at the end slopes."""
        frequency = np.log10(np.asarray(self.frequency, dtype=float))
        density = np.log10(np.maximum(np.asarray(self.density, dtype=float), 1e-300))
        f = np.asarray(f, dtype=float)
        if np.any(f <= 0):
            raise ValueError("a frequency is not positive")
        x = np.log10(f)
        inside = np.interp(x, frequency, density)
        low = density[0] + (x - frequency[0]) * (density[1] - density[0]) / (frequency[1] - frequency[0])
        high = density[-1] + (x - frequency[-1]) * (density[-1] - density[-2]) / (frequency[-1] - frequency[-2])
        value = np.where(x < frequency[0], low, np.where(x > frequency[-1], high, inside))
        return 10 ** value


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPECTRUM_LINE = re.compile(rf"^(\w+) ({NUMBER}) = ({NUMBER})\s*$")
DEVICE_LINE = re.compile(rf"^device_noise (\w+) (\w+) ({NUMBER}) = ({NUMBER})\s*$")


def spectrum_lines(log, name):
    """(frequency, density) from the lines 'name frequency = density' of a noise run's log."""
    points = {}
    for line in log.splitlines():
        match = SPECTRUM_LINE.match(line.strip())
        if match and match[1] == name:
            points[float(match[2])] = float(match[3])
        elif line.strip().startswith(name + " "):
            raise ValueError(f"a {name} line could not be read: {line.strip()!r}")
    if len(points) < 2:
        raise ValueError(f"the log holds {len(points)} {name} points; at least 2 are needed")
    frequency = np.array(sorted(points))
    return spectrum(frequency, np.array([points[f] for f in frequency]))


def device_spectra(log, nodes, devices):
    """{(node, device): (frequency, total, flicker)} from the 'device_noise' lines of a ring noise run.

    Every device must be printed, with its flicker part, at the same frequencies for every node."""
    found = {}
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith("device_noise"):
            continue
        match = DEVICE_LINE.match(text)
        if not match:
            raise ValueError(f"a device_noise line could not be read: {text!r}")
        found.setdefault((match[1], match[2]), {})[float(match[3])] = float(match[4])
    table = {}
    for node in nodes:
        for device in devices:
            total = found.get((node, device))
            flicker = found.get((node, device + "_1overf"))
            if not total or not flicker:
                raise ValueError(f"the .noise output has no device {device} at node {node}")
            if sorted(total) != sorted(flicker):
                raise ValueError(f"device {device} at node {node} has its total and flicker at different frequencies")
            frequency = np.array(sorted(total))
            spectrum(frequency, np.array([total[f] for f in frequency]))
            table[(node, device)] = (frequency, np.array([total[f] for f in frequency]),
                                     np.array([flicker[f] for f in frequency]))
    return table


FREQUENCIES = np.logspace(3, 10, 71)
NODES_OF_EACH_KIND = 4


def ring_phase_noise(results, frequency):
    """(white, flicker) S_phi in rad^2/Hz of the ring devices, at the carrier.

    Every stage output of one polarity has the ISF of the node kicked for it, shifted by its place in the
    ring, and its devices' noise shifts with it, so each kind counts NODES_OF_EACH_KIND times."""
    frequency = np.asarray(frequency, dtype=float)
    white = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    phases = results["bias"]["phase"]
    for kind in ("p", "n"):
        node = results[f"isf_{kind}"]
        grid, sensitivity = resample(node["phase"], node["sensitivity"])
        devices = [entry for name, entry in results["devices"].items() if name.startswith(kind + ":")]
        if not devices:
            raise ValueError(f"the results hold no device noise for the {kind} nodes")
        for entry in devices:
            density = resample(phases, entry["white"], len(grid))[1]
            coefficient = resample(phases, entry["flicker"], len(grid))[1]
            white += NODES_OF_EACH_KIND * white_phase_noise(sensitivity, density, frequency)
            if np.max(coefficient) > 0:
                flicker += NODES_OF_EACH_KIND * flicker_phase_noise(sensitivity, coefficient, entry["exponent"], frequency)
    scale = (results["carrier"] / results["frequency"]) ** 2
    return white * scale, flicker * scale


def reference_phase_noise(corner_dbc, floor_dbc, frequency):
    """S_phi of the reference clock: corner_dbc at 10 kHz falling 10 dB a decade onto floor_dbc."""
    frequency = np.asarray(frequency, dtype=float)
    return 2 * (10 ** (corner_dbc / 10) * 1e4 / frequency + 10 ** (floor_dbc / 10))


def sources(results):
    """{name: Source} of the loop's noise sources from the results of benches.noise.measure."""
    frequency = FREQUENCIES
    found = {}
    white, flicker = ring_phase_noise(results, frequency)
    found["ring"] = Source("vco", frequency.tolist(), (white + flicker).tolist(),
                           "ring devices through their effective ISF, white and flicker")
    regulator = Source("vco", results["regulator"]["frequency"], results["regulator"]["density"])
    found["regulator"] = Source("vco", frequency.tolist(),
                                fm_phase_noise(results["rail"]["gain"], regulator.psd(frequency), frequency).tolist(),
                                "regulator output noise at the rail through the rail's gain")
    buffer = sampled_phase_noise(results["buffer"]["sigma"], results["carrier"], results["carrier"])
    found["buffer"] = Source("vco", frequency.tolist(), np.full_like(frequency, buffer).tolist(),
                             "buffer input stage, noise at its trip point over its edge slope")
    pump = Source("pump", results["pump"]["frequency"], results["pump"]["density"])
    found["pump"] = Source("pump", frequency.tolist(), (pump.psd(frequency) * results["pump"]["duty"]).tolist(),
                           "pump output current with up and dn on, weighted by the on-time")
    clock = results["reference_clock"]
    found["reference"] = Source("reference", frequency.tolist(),
                                reference_phase_noise(clock["corner_dbc"], clock["floor_dbc"], frequency).tolist(),
                                "stated reference clock at 250 MHz")
    divider = sampled_phase_noise(results["divider"]["sigma"], results["reference"], results["reference"])
    found["divider"] = Source("divider", frequency.tolist(), np.full_like(frequency, divider).tolist(),
                              "divider stages at the PFD input, each bounded by the buffer's input stage")
    return found


def linearity(pairs, curve, share=0.25):
    """Least-squares ratio of the phase shift of a kick of twice the charge to that of the single kick before
    it, and the ratio of each pair where the ISF reaches share of its peak.

    pairs holds (single phase, single shift, double phase, double shift) in cycles and radians, and curve the
    (grid, shift) of the single-kick sweep, whose slope moves each single shift onto its double's phase."""
    grid, values = curve
    grid, values = _array(grid, "grid", 3), _array(values, "curve", 3)
    peak = np.max(np.abs(values))
    moved, doubled = [], []
    for single_phase, single, double_phase, double in pairs:
        moved.append(single + np.interp(double_phase % 1.0, grid, values, period=1.0)
                     - np.interp(single_phase % 1.0, grid, values, period=1.0))
        doubled.append(double)
    moved, doubled = np.array(moved), np.array(doubled)
    strong = np.abs(moved) >= share * peak
    if not np.any(strong):
        raise ValueError(f"no kick pair fell where the ISF reaches {share:.0%} of its peak")
    return float(np.sum(doubled * moved) / np.sum(moved ** 2)), doubled[strong] / moved[strong]


CAPACITANCE_LINE = re.compile(rf"^node_capacitance (\w+) = ({NUMBER})\s*$")


def node_capacitances(log, nodes):
    """{node: farads} from the 'node_capacitance' lines of a ring noise run; every node must be printed once."""
    found = {}
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith("node_capacitance"):
            continue
        match = CAPACITANCE_LINE.match(text)
        if not match:
            raise ValueError(f"a node_capacitance line could not be read: {text!r}")
        if match[1] in found:
            raise ValueError(f"node {match[1]} has two capacitances")
        found[match[1]] = float(match[2])
    for node in nodes:
        if node not in found:
            raise ValueError(f"the run printed no capacitance of node {node}")
        if not found[node] > 0:
            raise ValueError(f"node {node} has a capacitance of {found[node]}")
    return {node: found[node] for node in nodes}
