import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import ngspice

CONFIG = ngspice.ROOT / "signoff/rivulet_quad.toml"
DECK_BENCHES = ("line", "line_bias_ac", "pump")
COMMAND_BENCHES = {"offset": ["python3", "-m", "rivulet.offset"], "iq": ["python3", "-m", "rivulet.iq"],
                   "rate_release": ["python3", "-m", "rivulet.rate_release"]}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def benches():
    with open(CONFIG, "rb") as handle:
        return {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}


def deck_text(crossing, bench):
    """A bench deck with the crossing's models and the leaf netlists, as signoff would assemble it."""
    body = (ngspice.ROOT / bench["deck"]).read_text()
    title, _, body = body.partition("\n")
    body = re.sub(r"(?im)^\.include\s+(spice/\S+)", lambda match: f'.include "{ngspice.ROOT / match[1]}"', body)
    netlists = ngspice.netlists()
    lines = [title, ngspice.header(crossing).rstrip(), *(f'.include "{path}"' for path in netlists)]
    return "\n".join(lines) + "\n" + body


def run_deck(crossing, name, bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(crossing, bench))
    environment = os.environ | ngspice.prepare(folder)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ngspice.ERROR.search(log):
        raise ngspice.SimulationError(f"{name} at {crossing}: ngspice failed, see {folder / 'run.log'}")
    printed = log
    if post := bench.get("post"):
        environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing}
        done = subprocess.run(post.split(), cwd=ngspice.ROOT, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise ngspice.SimulationError(f"{name} at {crossing}: {post} failed: {done.stderr.strip()[-300:]}")
        printed += done.stdout
    return printed


def run_command(crossing, name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_CORNER": crossing, "SIGNOFF_DIR": str(folder)}
    done = subprocess.run([*COMMAND_BENCHES[name], "--corner", crossing], cwd=ngspice.ROOT, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"{name} at {crossing}: exit {done.returncode}, see {folder / 'run.log'}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.crossings")
    parser.add_argument("--crossing", action="append", choices=sorted(ngspice.CROSSINGS))
    parser.add_argument("--bench", action="append", choices=[*DECK_BENCHES, *COMMAND_BENCHES])
    parser.add_argument("--folder", default="build/crossings")
    options = parser.parse_args(argv)
    configured = benches()
    failures = 0
    for crossing in options.crossing or sorted(ngspice.CROSSINGS):
        for name in options.bench or [*DECK_BENCHES, *COMMAND_BENCHES]:
            folder = (ngspice.ROOT / options.folder / crossing / name).resolve()
            try:
                if name in COMMAND_BENCHES:
                    printed = run_command(crossing, name, folder)
                else:
                    printed = run_deck(crossing, name, configured[name], folder)
            except ngspice.SimulationError as error:
                print(f"{crossing} {name}: error: {error}", flush=True)
                failures += 1
                continue
            for figure, value in FIGURE.findall(printed):
                print(f"{crossing} {name}.{figure} = {value}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
