import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = {
    "tt": ("tt", 1.2, 25, "typ"),
    "slow": ("ss", 1.14, 125, "wcs"),
    "fast": ("ff", 1.26, -40, "bcs"),
    "slow_cold": ("ss", 1.14, -40, "wcs"),
    "fast_hot_low": ("ff", 1.14, 125, "bcs"),
    "slow_fast_passives": ("ss", 1.14, 125, "bcs"),
    "fast_slow_passives": ("ff", 1.26, -40, "wcs"),
}
# crossings of the specification's ranges, run once outside sign-off
CROSSINGS = ("slow_cold", "fast_hot_low", "slow_fast_passives", "fast_slow_passives")
DRAWN = ("delay_cell", "delay_line")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|on non-existent node", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def header(corner):
    """Model and corner lines for a deck run outside the sign-off command."""
    process, vdd, temp, passive = CORNERS[corner]
    lines = [f".lib {MODELS}/corner{part}.lib {section}" for part, section in (
        ("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{passive}"),
        ("CAP", f"cap_{passive}"), ("HBT", f"hbt_{passive}"), ("DIO", f"dio_{process}"))]
    lines += [f".include {STANDARD_CELLS}", f".temp {temp}", f".param vdd={vdd}"]
    return os.path.expandvars("\n".join(lines)) + "\n"


def netlists():
    """Leaf cells outside sign-off: the drawn blocks' merged extractions and the other cells' schematics."""
    drawn = [ROOT / "build/extracted" / f"{cell}_merged.spice" for cell in DRAWN]
    if missing := [path for path in drawn if not path.is_file()]:
        raise SimulationError(f"{missing[0].relative_to(ROOT)} is missing; make extraction writes it")
    schematics = [path for path in sorted((ROOT / "build/netlist").glob("*.spice")) if path.stem not in DRAWN]
    return [*schematics, *drawn]


def includes(corner, folder, behavioural=False):
    """Models and leaf cells: sign-off's header and netlist under its command, else the kit's corner and the cells' netlists."""
    if "SIGNOFF_HEADER" in os.environ:
        # the sign-off netlist holds only the kit cells that the leaf cells use, and the benches drive and load with others
        return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.path.expandvars(STANDARD_CELLS)]
    models = Path(folder) / "header.spice"
    models.write_text(header(corner))
    blocks = [ROOT / "behavioural/blocks.spice"] if behavioural else netlists()
    return [models, *blocks]


def prepare(folder):
    """A start-up file for ngspice that loads the kit's compiled models, unless one is already set."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    osdi = sorted(Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")).glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def deck(title, includes, parameters, body):
    lines = [f"* {title}", *(f'.include "{path}"' for path in includes)]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n" + Path(body).read_text() + "\n.end\n"


def cpu_seconds():
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(text, folder, name):
    """Run one deck in folder and return its log. Any ngspice error or failed measure raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = os.environ | prepare(folder)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {name}.log")
    if failed := re.findall(r"(?im)^\s*(\w+)\s*=\s*failed", log) + re.findall(r"(?i)measure\s+(\w+)\s*:?\s*failed", log):
        raise SimulationError(f"{name}: measure {failed[0]} found nothing; see {name}.log")
    return log


def measured(log, name):
    match = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimulationError(f"no value of {name} in the log")
    return float(match[1])
