import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from . import blocks, duty_figures, iq, measure, ngspice

RATES = (150e6, 125e6)


def includes(corner, temperature, folder):
    """Sign-off's header and netlist under its command, else the corner's models at the given temperature."""
    found = ngspice.includes(corner, folder)
    if "SIGNOFF_HEADER" in os.environ or temperature is None:
        return found
    header = Path(found[0])
    header.write_text(re.sub(r"(?m)^\.temp .*$", f".temp {temperature:g}", header.read_text()))
    return found


def lock_point(corner, frequency, folder, files):
    """Band and vctrl where the line's cell delay is a sixteenth of the period, as the iq bench finds them."""
    search = iq.Search(corner, frequency, folder)
    search.includes = files
    try:
        low, high = search.trip_points()
        search.open()
        found = search.recorded(low, high) or search.lock_point(low, high)
    finally:
        search.close()
    return found


def line_load():
    """The line's cells at rest on vcn and vcp as one instance multiplied by their count."""
    count = len(blocks.line_load(ngspice.ROOT / "spice/delay_line.spice"))
    return f"xline_load 0 load_out load_tap vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell m={count}"


def parameters(locks):
    """Each rate's lock band and vctrl, at which the bench runs line_bias."""
    found = {}
    for frequency, (band, vcontrol, _) in zip(RATES, locks):
        rate = f"{frequency / 1e6:g}"
        found[f"lock_band{rate}"] = str(band)
        found[f"vcontrol{rate}"] = f"{vcontrol:.6f}"
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.duty")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(ngspice.CORNERS))
    parser.add_argument("--temp", type=float, default=None, help="temperature in C, else the corner's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="duty_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = includes(options.corner, options.temp, folder)
    try:
        locks = [lock_point(options.corner, frequency, folder, files) for frequency in RATES]
        search_seconds = ngspice.cpu_seconds()
        text = ngspice.deck("duty corrector bit weights", files, parameters(locks), ngspice.ROOT / "benches/duty.sp")
        ngspice.run(iq.with_lines(text, *iq.line_bias(files), line_load()), folder, "duty")
        results = duty_figures.figures(duty_figures.read(folder / duty_figures.RESULTS))
    except (ngspice.SimulationError, measure.MeasurementError, duty_figures.DutyDataError, blocks.BlockDataError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for frequency, (band, vcontrol, delay) in zip(RATES, locks):
        rate = f"{frequency / 1e6:g}"
        print(f"lock_band_{rate} = {band}")
        print(f"lock_vctrl_{rate}_v = {vcontrol:.5f}")
        print(f"lock_error_{rate}_ps = {(delay - 1 / frequency) * 1e12:.3f}")
    print(f"search_cpu_s = {search_seconds:.1f}")
    print(f"sweep_cpu_s = {ngspice.cpu_seconds() - search_seconds:.1f}")
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
