import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

import cases
from rivulet.cosim import simulate


def case_names():
    return sorted(name for name, value in vars(cases).items() if type(value).__name__ in ("TestGenerator", "Test"))


def outcomes(results):
    found = {}
    for testcase in ElementTree.parse(results).iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        found[testcase.get("name")] = not failed
    return found


def tally(names, found):
    passed = sum(1 for name in names if found.get(name) is True)
    unreachable = [name for name in names if name.startswith("unreachable_")]
    flagged = int(bool(unreachable) and all(found.get(name) is True for name in unreachable))
    return passed, len(names) - passed, flagged


def describe(note):
    return ", ".join(f"{key} {value:.3g}" if isinstance(value, float) else f"{key} {value}" for key, value in note.items())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "cases.jsonl"
    record.unlink(missing_ok=True)
    found = outcomes(simulate("cases", folder, {cases.RECORD: str(record)}))

    notes = {}
    if record.is_file():
        for line in record.read_text().splitlines():
            entry = json.loads(line)
            notes[entry.pop("case")] = entry

    names = case_names()
    for name in names:
        state = {True: "passed", False: "FAILED", None: "not run"}[found.get(name)]
        print(f"case {name}: {state}" + (f", {describe(notes[name])}" if name in notes else ""))
    for name, note in notes.items():
        if name not in names:
            print(f"note {name}: {describe(note)}")

    passed, failed, flagged = tally(names, found)
    print(f"failed = {failed}")
    print(f"passed = {passed}")
    print(f"unreachable_flagged = {flagged}")


if __name__ == "__main__":
    main()
