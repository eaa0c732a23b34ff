import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import ngspice
from .offset_search import SearchError, zero

TRIM = 7
# the pump's amplifiers need about three cycles after hold to reach their periodic state
FIRST_CYCLE, CYCLES = 4, 2
# settled when the charge of the two halves differs by less than the pump current passes in this time
SETTLED = 3e-12
# beyond about 150 ps the overlap of the pulse pair would change with the delay
BOUND = 150e-12


def bits(name, value, count):
    return {f"{name}{k}": (value >> k) & 1 for k in range(count)}


class Offset:
    def __init__(self, corner, frequency, folder, step):
        self.folder = Path(folder).resolve()
        self.includes = ngspice.includes(corner, self.folder)
        self.parameters = {"fref": frequency, "duty": 0.5025, "first": FIRST_CYCLE, "cycles": CYCLES,
                           "step": step, **bits("trim", TRIM, 4)}
        self.runs = 0

    def run(self, title, name, **parameters):
        text = ngspice.deck(title, self.includes, self.parameters | parameters, ngspice.ROOT / "benches/offset.sp")
        return ngspice.run(text, self.folder, name)

    def charge(self, delta, current):
        """Net pump charge per reference cycle, in coulombs, with fb later than ref by delta."""
        self.runs += 1
        name = f"offset_{self.runs}"
        log = self.run(f"pump charge at delta {self.runs}", name, currents=0, delta=f"{delta:.6e}")
        half = CYCLES // 2
        early = ngspice.measured(log, "charge_early") / half
        late = ngspice.measured(log, "charge_late") / (CYCLES - half)
        if abs(late - early) > SETTLED * current:
            raise ngspice.SimulationError(f"{name}: pump charge per cycle moved from {early:.4g} to {late:.4g} C, not settled")
        return (early * half + late * (CYCLES - half)) / CYCLES

    def currents(self):
        log = self.run("static pump currents", "offset_currents", currents=1, delta=0)
        return ngspice.measured(log, "iup"), ngspice.measured(log, "idn")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.offset")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(ngspice.CORNERS))
    parser.add_argument("--rate", type=float, default=150, help="reference frequency in MHz")
    parser.add_argument("--step", default="20p", help="largest transient time step")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="offset_"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = Offset(options.corner, options.rate * 1e6, folder, options.step)
    try:
        up, down = bench.currents()
        charge = bench.charge(0.0, (up + down) / 2)
        offset = zero(charge, up, down, BOUND)
    except (ngspice.SimulationError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"static_offset_ps = {abs(offset) * 1e12:.4f}")
    print(f"static_offset_signed_ps = {offset * 1e12:.4f}")
    print(f"charge_per_cycle_fc = {charge * 1e15:.5f}")
    print(f"iup_trim{TRIM}_ua = {up * 1e6:.4f}")
    print(f"idn_trim{TRIM}_ua = {down * 1e6:.4f}")
    print(f"offset_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
