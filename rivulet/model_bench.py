import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import jitter, model, ngspice
from .blocks import Blocks, BlockDataError

RATES = (150e6, 125e6)
JITTER_RATE = 150e6


def bandwidth_figures(parameters, table):
    """Bandwidth at each rate's lock point in every band that holds that rate, and at the ends and
    middle of the search window of each such band, in MHz."""
    figures, locked = {}, []
    low, high = parameters.trip("vl", "down"), parameters.trip("vh", "down")
    used = set()
    for rate in RATES:
        for band in range(model.BANDS):
            if model.band_holds(parameters, band, rate):
                value = model.bandwidth(parameters, band, table[band], rate) / 1e6
                figures[f"bw_{rate / 1e6:.0f}_band{band}_mhz"] = value
                locked.append(value)
                used.add(band)
    if not locked:
        raise BlockDataError(f"no band holds {' or '.join(f'{rate / 1e6:g} MHz' for rate in RATES)} at the {parameters.corner} corner")
    for band in sorted(used):
        for name, control in (("vl", low), ("middle", (low + high) / 2), ("vh", high)):
            reference = 1 / (model.CELLS * parameters.cell_delay(control, band))
            gain = model.loop_gain(parameters, band, table[band], control)
            figures[f"bw_band{band}_{name}_mhz"] = model.closed_loop_bandwidth(gain, reference) / 1e6
    return {"bw_min_mhz": min(locked), "bw_max_mhz": max(locked), **figures}


def search_band(parameters, rate):
    """The band that the upward search settles in, the first whose lock point is inside the window."""
    for band in range(model.BANDS):
        if model.band_holds(parameters, band, rate):
            return band
    raise BlockDataError(f"no band holds {rate / 1e6:g} MHz at the {parameters.corner} corner")


def cold_start(cosim, parameter_file):
    """Cold start of the logic's RTL under cocotb around the model, one run at each rate."""
    figures = {}
    for rate in RATES:
        result = cosim.cold_start(str(parameter_file), rate)
        figures[f"locked_{rate / 1e6:.0f}"] = int(bool(result["locked"]))
        figures[f"cal_fail_{rate / 1e6:.0f}"] = int(bool(result["cal_fail"]))
        if result["locked"]:
            figures[f"lock_{rate / 1e6:.0f}_us"] = float(result["time_us"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.model_bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(ngspice.CORNERS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="model_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        blocks = Blocks(options.corner, folder)
        parameters = blocks.measure(f"the model bench at the {options.corner} corner")
        parameter_file = folder / f"parameters_{options.corner}.json"
        parameters.save(parameter_file)
        table = model.reset_trim_table()
        figures = bandwidth_figures(parameters, table)
        figures["rate_limit_ns"] = parameters.rate_limit_s * 1e9
        figures["ref_monitor_power_uw"] = blocks.monitor_power_w * 1e6
        block_seconds = ngspice.cpu_seconds()

        band = search_band(parameters, JITTER_RATE)
        control = model.lock_point(parameters, band, JITTER_RATE)
        estimate = jitter.Jitter(blocks, parameters, band, table[band], JITTER_RATE)
        random_jitter, sources, gain = estimate.estimate(control)
        figures["rj_ps"] = random_jitter * 1e12
        figures["rj_band"] = band
        figures["rj_loop_gain"] = gain
        for node, found in sources.items():
            figures[f"rj_{node}_white_fs"] = found["white"] ** 0.5 * 1e15
        jitter_seconds = ngspice.cpu_seconds() - block_seconds
    except (ngspice.SimulationError, BlockDataError, jitter.JitterError, model.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("note: rj_ps is an estimate from .noise at the bias points and simulated impulse sensitivities, "
          "not a measured jitter, because ngspice's devices are silent in transient")
    print(f"note: trim table {' '.join(map(str, table))} from the typical parameters, as the logic resets it")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"blocks_cpu_s = {block_seconds:.1f}")
    print(f"jitter_cpu_s = {jitter_seconds:.1f}")

    # Without the logic's cosimulation the cold-start figures stay missing, which fails their rows,
    # while the bandwidth and jitter figures above are still judged.
    try:
        from . import cosim
    except ImportError as error:
        print(f"error: the logic's cosimulation cannot be loaded ({error}), so the cold-start figures are missing", file=sys.stderr)
        return 0
    try:
        for name, value in cold_start(cosim, parameter_file).items():
            print(f"{name} = {value:.6g}")
    except Exception as error:
        print(f"error: the cold start under cocotb failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
