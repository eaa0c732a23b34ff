import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

import cocotb
import numpy as np

from . import cosim, jitter, model, ngspice
from .blocks import Blocks, BlockDataError
from .model_bench import search_band

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
COLD_START_RATE = 150e6
JITTER_RATE = 150e6
OUTPUT_HZ = 4 * JITTER_RATE
# cycles of the trace kept after lock is first flagged, to show that it holds
HELD_CYCLES = 60
METADATA = {"Software": None, "Description": "made by make plots (python3 -m rivulet.plots)"}


def figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot.subplots(rows, columns, **options)


def save(drawing, path):
    import io
    from PIL import Image, PngImagePlugin
    # a palette of 256 colours keeps each picture well under 100 kB at a readable resolution
    buffer = io.BytesIO()
    drawing.savefig(buffer, format="png", dpi=100, metadata=METADATA)
    information = PngImagePlugin.PngInfo()
    information.add_text("Description", METADATA["Description"])
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True, pnginfo=information)
    print(f"{Path(path).relative_to(ROOT)}: {Path(path).stat().st_size / 1e3:.0f} kB")


def tuning_curves(path):
    drawing, axes = figure(1, len(CORNERS), figsize=(10, 3.8), sharey=True, layout="constrained")
    for axis, corner in zip(axes, CORNERS):
        parameters = model.Parameters.load(ROOT / "model" / f"{corner}.json")
        points = np.asarray(parameters.delay_control_v)
        controls = np.linspace(points[0], points[-1], 200)
        colours = [f"C{band}" for band in range(model.BANDS)]
        for band in range(model.BANDS):
            measured = np.asarray(parameters.cell_delay_s[band]) * 1e12
            axis.plot(points, measured, "o", color=colours[band], markersize=3)
            axis.plot(controls, [parameters.cell_delay(control, band) * 1e12 for control in controls],
                      color=colours[band], linewidth=1, label=f"band {band}")
        for rate in model.RATES:
            axis.axhline(1e12 / (model.CELLS * rate), color="black", linewidth=0.6, linestyle=":")
            axis.annotate(f"{rate / 1e6:.0f} MHz", (points[-1], 1e12 / (model.CELLS * rate)), ha="right", va="bottom", fontsize=7)
        for name in ("vl", "vh"):
            axis.axvline(parameters.trip(name, "down"), color="grey", linewidth=0.6, linestyle="--")
        axis.set_title(f"{corner}, vdd {parameters.vdd:g} V", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.set_ylim(150, 1000)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("cell delay (ps)")
    axes[-1].legend(fontsize=7, ncol=2)
    save(drawing, path)


@cocotb.test()
async def cold_start_trace(dut):
    request = json.loads(os.environ[cosim.REQUEST])
    loop = cosim.load_model(request["parameter_file"], request["reference_hz"])
    bench = cosim.Bench(dut, loop, request["reference_hz"])
    await bench.power_up()
    start_s = bench.time_s
    rows, held = [], None
    for _ in range(int(request["limit_s"] * request["reference_hz"])):
        await bench.cycle()
        time_s, controls, flags = bench.trace[-1]
        rows.append(dict(time_us=(time_s - start_s) * 1e6, vctrl=flags["vctrl"], locked=int(bench.locked()),
                         failed=int(bench.failed()), **controls))
        if held is None and bench.settled():
            held = HELD_CYCLES
        elif held is not None:
            held -= 1
            if held == 0:
                break
    Path(request["result"]).write_text(json.dumps(rows))


def cold_start(path, folder):
    parameter_file = ROOT / "model" / "tt.json"
    result = Path(folder) / "cold_start_trace.json"
    request = dict(parameter_file=str(parameter_file), reference_hz=COLD_START_RATE, limit_s=cosim.COLD_START_LIMIT_S, result=str(result))
    cosim.simulate("rivulet.plots", Path(folder) / "cold_start", {cosim.REQUEST: json.dumps(request)}, testcase="cold_start_trace")
    if not result.is_file():
        raise RuntimeError("the cold start left no trace")
    rows = json.loads(result.read_text())
    if not any(row["locked"] for row in rows):
        raise RuntimeError(f"the cold start at {COLD_START_RATE / 1e6:g} MHz did not lock in {cosim.COLD_START_LIMIT_S * 1e6:g} us")
    time = np.array([row["time_us"] for row in rows])
    lock_us = next(row["time_us"] for row in rows if row["locked"])

    drawing, axes = figure(3, 1, figsize=(7, 5), sharex=True, height_ratios=(3, 1, 1), layout="constrained")
    parameters = model.Parameters.load(parameter_file)
    axes[0].plot(time, [row["vctrl"] for row in rows], linewidth=1)
    for name in ("vl", "vh"):
        axes[0].axhline(parameters.trip(name, "down"), color="grey", linewidth=0.6, linestyle="--")
    axes[0].set_ylabel("vctrl (V)")
    axes[1].step(time, [row["band"] for row in rows], where="post", linewidth=1, label="band")
    axes[1].step(time, [row["hold"] for row in rows], where="post", linewidth=1, label="hold")
    axes[1].set_ylabel("band, hold")
    axes[1].legend(fontsize=7, loc="upper right")
    axes[2].step(time, [row["locked"] for row in rows], where="post", linewidth=1)
    axes[2].set_ylabel("locked")
    axes[2].set_xlabel("time from reset release (us)")
    for axis in axes:
        axis.axvline(lock_us, color="black", linewidth=0.6, linestyle=":")
        axis.grid(linewidth=0.3)
    axes[0].set_title(f"cold start at {COLD_START_RATE / 1e6:.0f} MHz, tt, locked at {lock_us:.3g} us", fontsize=9)
    save(drawing, path)
    print(f"cold_start_lock_us = {lock_us:.3f}")


def jitter_sources(path, folder):
    corner = "tt"
    parameters = model.Parameters.load(ROOT / "model" / f"{corner}.json")
    table = model.reset_trim_table()
    band = search_band(parameters, JITTER_RATE)
    control = model.lock_point(parameters, band, JITTER_RATE)
    estimate = jitter.Jitter(Blocks(corner, folder), parameters, band, table[band], JITTER_RATE)
    total, found, gain = estimate.estimate(control)

    frequency = np.geomspace(jitter.BAND_LOW, JITTER_RATE / 2, 2000)
    cell = jitter.cell_psd(frequency, found["cell"]["white"], found["cell"]["flicker"], JITTER_RATE)
    spectra = {"line cells": np.mean([cell * jitter.tap_shaping(frequency, tap, gain, JITTER_RATE) for tap in jitter.I_TAPS], axis=0)}
    for node, name in (("combiner", "combiner"), ("buffer", "clock buffer")):
        spectra[name] = jitter.cell_psd(frequency, found[node]["white"], found[node]["flicker"], JITTER_RATE)
    spectra["sum"] = sum(spectra.values())

    drawing, axis = figure(figsize=(7, 4), layout="constrained")
    for name, spectrum in spectra.items():
        rms = np.sqrt(np.trapezoid(spectrum, frequency))
        # edge-time density to phase noise of the 600 MHz fundamental of I
        noise = 10 * np.log10((2 * np.pi * OUTPUT_HZ) ** 2 * spectrum / 2)
        style = dict(color="black", linewidth=1, linestyle="--") if name == "sum" else dict(linewidth=2)
        axis.semilogx(frequency, noise, label=f"{name}, {rms * 1e12:.2f} ps rms", **style)
        print(f"rj_{name.replace(' ', '_')}_ps = {rms * 1e12:.3f}")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise on I (dBc/Hz)")
    axis.set_title(f"tt, {JITTER_RATE / 1e6:.0f} MHz, band {band}, trim {table[band]}, loop gain {gain:.3f}, "
                   f"{total * 1e12:.2f} ps from 10 kHz to {JITTER_RATE / 2e6:.0f} MHz", fontsize=9)
    axis.grid(linewidth=0.3, which="both")
    axis.legend(fontsize=8)
    save(drawing, path)
    print(f"rj_ps = {total * 1e12:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.plots")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--only", choices=("tuning", "cold-start", "jitter"))
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="plots_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if options.only in (None, "tuning"):
            tuning_curves(ROOT / "doc" / "tuning_curves.png")
        if options.only in (None, "cold-start"):
            cold_start(ROOT / "doc" / "cold_start.png", folder)
        if options.only in (None, "jitter"):
            jitter_sources(ROOT / "doc" / "jitter_sources.png", folder / "jitter")
    except (ngspice.SimulationError, BlockDataError, jitter.JitterError, model.ParameterError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
