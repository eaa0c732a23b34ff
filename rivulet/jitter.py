import math
from pathlib import Path

import numpy as np

from . import ngspice
from .model import CELLS, loop_gain

NODES = ("cell", "combiner", "buffer")
LEVELS = 6
KICKS = 20
KICK_RATE = 500e6
STAGE_WINDOW = 0.2e-9
KICK_CURRENT = 50e-6
KICK_WIDTH = 10e-12
KICK_EDGE = 1e-12
# a trapezoid of the current, flat for the width between edges of their own
KICK_CHARGE = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
LOW_FREQUENCY = 1e4
HIGH_FREQUENCY = 1e8
BAND_LOW = 10e3
I_TAPS = (0, 2, 4, 6)
# the input buffer, the front cell and cell 0 come before tap 0 and reach every tap alike
COMMON_CELLS = 3


class JitterError(RuntimeError):
    pass


def _table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise JitterError(f"{path.name} cannot be read: {error}") from None
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise JitterError(f"{path.name} does not hold {columns} finite columns")
    return data


def _bits(name, value):
    return {f"{name}{k}": (value >> k) & 1 for k in range(3)}


def crossing_inputs(drive, swing, levels):
    """The input at which a node first reaches each level, from a sweep of that input."""
    found = []
    for level in levels:
        above = (swing - level) >= 0
        changes = np.nonzero(above[1:] != above[:-1])[0]
        if len(changes) == 0:
            raise JitterError(f"the node never reaches {level:.3f} V in its sweep")
        k = changes[0]
        found.append(float(drive[k] + (drive[k + 1] - drive[k]) * (level - swing[k]) / (swing[k + 1] - swing[k])))
    return found


def edge_times(time, value, level, rising=True):
    above = value >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        changes = changes[above[changes + 1] == rising]
    return time[changes] + (level - value[changes]) * (time[changes + 1] - time[changes]) / (value[changes + 1] - value[changes])


def cell_psd(frequency, white_variance, flicker, reference_hz):
    """One cell's edge-time spectrum, one-sided, in s^2/Hz, for a sequence sampled once a cycle."""
    return 2 * white_variance / reference_hz + flicker / frequency


def tap_shaping(frequency, tap, gain, reference_hz):
    """Sum over the line's independent cells of the squared transfer from a cell's delay noise to tap
    tap, with the loop correcting tap 16 against the next tap 0 edge through g / (z - 1 + g)."""
    z = np.exp(2j * np.pi * frequency / reference_hz)
    loop = gain / (z - 1 + gain)
    share = tap / CELLS
    common = COMMON_CELLS * np.abs(1 - share * loop * (1 - z)) ** 2
    before = tap * np.abs(1 - share * loop) ** 2
    after = (CELLS - tap) * np.abs(share * loop) ** 2
    return common + before + after


def integrated_jitter(sensitivity, gain, reference_hz, points=2000):
    """rms jitter on I from BAND_LOW to half the reference, averaged over the edges of taps 0, 2, 4 and 6."""
    frequency = np.geomspace(BAND_LOW, reference_hz / 2, points)
    line = cell_psd(frequency, sensitivity["cell"]["white"], sensitivity["cell"]["flicker"], reference_hz)
    variances = [np.trapezoid(line * tap_shaping(frequency, tap, gain, reference_hz), frequency) for tap in I_TAPS]
    stages = 0.0
    for node in ("combiner", "buffer"):
        stage = cell_psd(frequency, sensitivity[node]["white"], sensitivity[node]["flicker"], reference_hz)
        stages += np.trapezoid(stage, frequency)
    return math.sqrt(np.mean(variances) + stages)


def sensitivity(offsets, shifts, node_voltage, noise_levels, low_noise, high_noise):
    """Per edge, the white variance and the flicker coefficient of the edge time from one node.

    offsets are the kicks' evenly spaced times from the node's edge, shifts are edge shifts per unit charge (s/C), and the node's
    current noise at each kick is taken from the .noise point whose node voltage matches."""
    spacing = float(np.mean(np.diff(offsets)))
    order = np.argsort(noise_levels)
    white = np.interp(node_voltage, noise_levels[order], high_noise[order])
    flicker = np.maximum(np.interp(node_voltage, noise_levels[order], low_noise[order]) - white, 0) * LOW_FREQUENCY
    return {
        "white": float(np.sum(shifts ** 2 * white / 2) * spacing),
        "flicker": float(np.sum(shifts * np.sqrt(flicker)) * spacing) ** 2,
    }


class Jitter:
    def __init__(self, blocks, parameters, band, trim, reference_hz):
        self.blocks = blocks
        self.parameters = parameters
        self.band = band
        self.trim = trim
        self.reference_hz = reference_hz
        self.control = None

    def deck(self, name, body, control, parameters):
        text = ngspice.deck(f"model {name}", self.blocks.includes, parameters, ngspice.ROOT / "benches" / body)
        return text.replace("\n.end\n", "\n" + control + "\n.end\n")

    def noise(self, parameters):
        vdd = self.parameters.vdd
        sweep = "set wr_singlescale\nset wr_vecnames\n" \
                f"dc vdrive_cell 0 {vdd:.4f} 8m\nwrdata noise_sweep_cell.txt v(noise_cell)"
        ngspice.run(self.deck("noise_sweep", "model_noise.sp", f".control\n{sweep}\n.endc", parameters),
                    self.blocks.folder, "model_noise_sweep")
        data = _table(self.blocks.folder / "noise_sweep_cell.txt", 2)
        drives = {"cell": crossing_inputs(data[:, 0], data[:, 1], [(k + 0.5) / LEVELS * vdd for k in range(LEVELS)])}
        # The combiner and the buffer regenerate, so no input holds their outputs inside an edge at dc.
        # Their noise is taken in the two settled states, which leaves out their inner stages.
        drives["combiner"] = drives["buffer"] = [0.0, vdd]

        points = ["shell rm -f model_noise.txt"]
        for node in NODES:
            for drive in drives[node]:
                points += [f"alter vdrive_{node} dc = {drive:.6f}",
                           f"noise v(noise_{node}) iinject_{node} lin 2 {LOW_FREQUENCY:g} {HIGH_FREQUENCY:g}",
                           f"let level = op1.noise_{node}", "let low = noise1.inoise_spectrum[0]", "let high = noise1.inoise_spectrum[1]",
                           f'echo "{node} $&level $&low $&high" >> model_noise.txt', "destroy all"]
        ngspice.run(self.deck("noise", "model_noise.sp", ".control\n" + "\n".join(points) + "\n.endc", parameters),
                    self.blocks.folder, "model_noise")
        return self.read_noise(self.blocks.folder / "model_noise.txt")

    @staticmethod
    def read_noise(path):
        path = Path(path)
        if not path.is_file():
            raise JitterError(f"{path.name} is missing")
        found = {node: [] for node in NODES}
        for line_number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                values = []
            if len(words) != 4 or words[0] not in found or len(values) != 3 or not all(map(math.isfinite, values)):
                raise JitterError(f"{path.name} line {line_number}: cannot read {line.strip()!r}")
            found[words[0]].append(values)
        result = {}
        for node, rows in found.items():
            if len(rows) < 2:
                raise JitterError(f"{path.name} holds fewer than two noise points of the {node}")
            array = np.array(rows)
            # .noise gives spectral densities as rms per root hertz
            result[node] = (array[:, 0], array[:, 1] ** 2, array[:, 2] ** 2)
        return result

    def kicks(self, parameters):
        period = 1 / KICK_RATE
        parameters = parameters | {"fref": KICK_RATE}
        half = self.parameters.vdd / 2
        twins = {"cell": "quiet_cell_tap", "combiner": "quiet_combiner_y", "buffer": "quiet_combiner_out"}
        outputs = {"cell": ("quiet_cell_out", "kicked_cell_out"), "combiner": ("quiet_combiner_out", "kick_buffer"),
                   "buffer": ("quiet_combiner_out", "kick_buffer")}
        # the combiner and the buffer share one kicked path, the combiner's kicks first
        cycles = {"cell": np.arange(KICKS) + 1, "combiner": np.arange(KICKS // 2) + 1, "buffer": np.arange(KICKS // 2) + 1 + KICKS // 2}
        vectors = " ".join(f"v({twins[node]}) v({outputs[node][0]})" for node in NODES)
        quiet = f".control\nset wr_singlescale\nset wr_vecnames\ntran 5p {1.5 * period:.4e} 0 50p\nwrdata kick_edges.txt {vectors}\n.endc"
        ngspice.run(self.deck("kick_edges", "model_kicks.sp", quiet, parameters), self.blocks.folder, "model_kick_edges")
        data = _table(self.blocks.folder / "kick_edges.txt", 1 + 2 * len(NODES))
        first, lag = {}, {}
        for k, node in enumerate(NODES):
            rising = edge_times(data[:, 0], data[:, 1 + 2 * k], half)
            later = edge_times(data[:, 0], data[:, 2 + 2 * k], half, rising=None)
            if len(rising) == 0 or not np.any(later >= rising[0]):
                raise JitterError(f"the quiet {node} path passed no edge")
            first[node] = rising[0]
            lag[node] = later[later >= rising[0]][0] - rising[0]

        # the kicks on a cell run from most of a cell delay before its edge to as much after it
        cell = self.parameters.cell_delay(self.control, self.band)
        offsets = {"cell": np.linspace(-0.8 * cell, 0.8 * cell, KICKS),
                   "combiner": np.linspace(-STAGE_WINDOW, STAGE_WINDOW, KICKS // 2),
                   "buffer": np.linspace(-STAGE_WINDOW, STAGE_WINDOW, KICKS // 2)}
        sources = {}
        for node in NODES:
            pulses = []
            for cycle, offset in zip(cycles[node], offsets[node]):
                start = first[node] + cycle * period + offset
                pulses += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {KICK_CURRENT:.6e}",
                           f"{start + KICK_EDGE + KICK_WIDTH:.6e} {KICK_CURRENT:.6e}",
                           f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
            sources.setdefault(f"kick_{node}", []).extend(pulses)
        stop = max(first[node] + cycles[node][-1] * period + lag[node] for node in NODES) + period / 4
        names = sorted({twins[node] for node in NODES} | {name for node in NODES for name in outputs[node]})
        lines = [f"i{net} 0 {net} pwl({' '.join(pulses)})" for net, pulses in sources.items()]
        control = "\n".join(lines) + "\n.control\nset wr_singlescale\nset wr_vecnames\n" \
            f"tran 5p {stop:.4e} 0 100p\nwrdata kicks.txt {' '.join(f'v({name})' for name in names)}\n.endc"
        ngspice.run(self.deck("kicks", "model_kicks.sp", control, parameters), self.blocks.folder, "model_kicks")
        data = _table(self.blocks.folder / "kicks.txt", 1 + len(names))
        time = data[:, 0]
        columns = {name: data[:, k] for k, name in enumerate(names, 1)}
        result = {}
        for node in NODES:
            quiet_edges = edge_times(time, columns[outputs[node][0]], half, rising=None)
            kicked_edges = edge_times(time, columns[outputs[node][1]], half, rising=None)
            if len(kicked_edges) != len(quiet_edges):
                raise JitterError(f"kicks on the {node} changed the number of edges")
            edges = first[node] + cycles[node] * period
            kick_times = edges + offsets[node]
            shifts = []
            for edge in edges:
                nearest = int(np.argmin(np.abs(quiet_edges - edge - lag[node])))
                if abs(quiet_edges[nearest] - edge - lag[node]) > period / 8:
                    raise JitterError(f"no {node} edge where one was due at {edge + lag[node]:.4e} s")
                shifts.append((kicked_edges[nearest] - quiet_edges[nearest]) / KICK_CHARGE)
            voltage = np.interp(kick_times + KICK_WIDTH / 2, time, columns[twins[node]])
            result[node] = (offsets[node], np.array(shifts), voltage)
        return result

    def estimate(self, control):
        """An estimate of the random jitter on I, not a measurement. ngspice has no periodic noise
        analysis and its devices are silent in transient, so .noise at the bias points that each
        switching node passes through gives its noise as a current into the node, small charge
        kicks in one transient give the edge shift per unit charge across the edge, and the loop's
        transfer shapes what the line cells add up to over taps 0 to 6."""
        self.control = control
        parameters = {"vcontrol": f"{control:.5f}", **_bits("band", self.band)}
        noise = self.noise(parameters)
        kicks = self.kicks(parameters)
        found = {}
        for node in NODES:
            kick_times, shifts, voltage = kicks[node]
            levels, low, high = noise[node]
            found[node] = sensitivity(kick_times, shifts, voltage, levels, low, high)
        gain = loop_gain(self.parameters, self.band, self.trim, control)
        if not 0 < gain < 2:
            raise JitterError(f"a loop gain of {gain:g} per cycle is not stable")
        return integrated_jitter(found, gain, self.reference_hz), found, gain
