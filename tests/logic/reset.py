import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from rivulet.cosim import SOURCES, TOPLEVEL

FIGURES = ("unknown_bits", "checked_bits")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_bench.vvp"
    sources = [str(ROOT / "rtl" / name) for name in SOURCES] + [str(HERE / "reset_bench.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_bench", *sources], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)

    values = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in values]
    if missing or int(values.get("samples", 0)) == 0:
        sys.exit(f"reset bench printed no {', '.join(missing) or 'samples'}:\n{run.stdout}")
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    print(f"{TOPLEVEL} sampled {values['samples']} times through and after reset")


if __name__ == "__main__":
    main()
