import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from . import iq, measure, ngspice, waveform

SEEDS = (1, 2, 3)
TRANSIENTS = 4
TOLERANCE = 1e-12


def mismatch_header(corner, seed):
    """The corner's models with the kit's mismatch sections and a fixed seed, as a sign-off sample draws them."""
    lines = []
    for line in ngspice.header(corner).splitlines():
        if line.startswith(".lib") and "cornerDIO" not in line:
            line += "_mismatch"
        lines.append(line)
    return "\n".join(lines[:6] + [f".option seed={seed}"] + lines[6:]) + "\n"


class Sample:
    """One mismatch sample of the iq circuit, kept in one ngspice process so that its draw stays fixed."""

    def __init__(self, corner, frequency, folder, seed, band, vcontrol):
        self.folder, self.seed, self.period = Path(folder), seed, 1 / frequency
        self.vdd = ngspice.CORNERS[corner][1]
        self.steps = iq.calibration_steps(corner, self.period)
        models = self.folder / f"mismatch_{seed}.spice"
        models.write_text(mismatch_header(corner, seed))
        cells = [Path(os.environ["SIGNOFF_NETLIST"])] if "SIGNOFF_NETLIST" in os.environ else ngspice.netlists()
        parameters = {"fref": frequency, "duty": iq.DUTY, "vcontrol": f"{vcontrol:.6f}", "step": iq.SAMPLE_STEP,
                      "stop": f"{iq.sample_stop(self.period):.6e}", **iq.bits("band", band, 3)}
        text = ngspice.deck(f"iq sample {seed}", [models, *cells], parameters, ngspice.ROOT / "benches/iq.sp")
        text = re.sub(r"(?s)\n\.control\n.*?\n\.endc\n", "\n", text)
        self.stop = iq.sample_stop(self.period)
        self.session = iq.Session(iq.with_lines(text, *iq.gmin_start(iq.line_text(cells)), *iq.line_bias(cells)),
                                  self.folder, f"sample_{seed}")
        self.runs = 0

    def figures(self, vcontrol):
        self.runs += 1
        name = f"sample_{self.seed}_{self.runs}.dat"
        names = " ".join([*iq.NAMES[1:], *iq.ARBITER_NAMES])
        self.session.command(f"alter vcontrol dc={vcontrol:.6f}", f"save {names}",
                             f"tran {iq.SAMPLE_STEP} {self.stop:.6e}",
                             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                             f"wrdata {name} {names}", "destroy all")
        return iq.figures(waveform.read_wrdata(self.folder / name), self.period, self.vdd, self.steps)

    def own_lock(self, vcontrol, found, slope):
        """The sample's own lock point, by a secant on 1/delay that starts from the nominal line's slope."""
        points = [(vcontrol, 1 / (self.period + found["line_error_ps"] * 1e-12))]
        target = 1 / self.period
        guess = vcontrol + (target - points[0][1]) / slope
        for _ in range(TRANSIENTS - 1):
            if abs(found["line_error_ps"]) * 1e-12 < TOLERANCE:
                break
            vcontrol = guess
            found = self.figures(vcontrol)
            points.append((vcontrol, 1 / (self.period + found["line_error_ps"] * 1e-12)))
            (v1, r1), (v2, r2) = points[-2:]
            guess = v2 + (target - r2) * (v2 - v1) / (r2 - r1) if r1 != r2 else v2
        return vcontrol, found

    def close(self):
        self.session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.iq_search")
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--rate", type=float, default=150, help="reference frequency in MHz")
    parser.add_argument("--folder")
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="iq_search_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    frequency = options.rate * 1e6
    search = iq.Search(options.corner, frequency, folder)
    rows = []
    try:
        low, high = search.trip_points()
        search.open()
        band, nominal, _ = search.lock_point(low, high)
        search.close()
        slope = search.slope(nominal)
        for seed in SEEDS:
            sample = Sample(options.corner, frequency, folder, seed, band, nominal)
            try:
                single = sample.figures(nominal)
                own, searched = sample.own_lock(nominal, single, slope)
            finally:
                sample.close()
            rows.append((seed, single, own, searched, sample.runs))
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        search.close()
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"corner {options.corner}, band {band}, nominal lock vctrl {nominal:.5f} V")
    print(f"{'sample':>6} {'quad one':>9} {'quad own':>9} {'spur one':>9} {'spur own':>9} "
          f"{'delta one':>10} {'delta own':>10} {'own vctrl':>10} {'runs':>5}")
    for seed, single, own, searched, runs in rows:
        print(f"{seed:>6} {single['quad_error_deg']:>9.3f} {searched['quad_error_deg']:>9.3f} "
              f"{single['spur_dbc']:>9.2f} {searched['spur_dbc']:>9.2f} {single['line_error_ps']:>10.2f} "
              f"{searched['line_error_ps']:>10.2f} {own:>10.5f} {runs:>5}")
    worst = max(abs(single["quad_error_deg"] - searched["quad_error_deg"]) for _, single, _, searched, _ in rows)
    print(f"largest quadrature difference = {worst:.4f} deg")
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
