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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "cases.jsonl"
    record.unlink(missing_ok=True)
    results = simulate("cases", folder, {cases.RECORD: str(record)})
    found = outcomes(results)

    notes = {}
    if record.is_file():
        for line in record.read_text().splitlines():
            entry = json.loads(line)
            notes[entry.pop("case")] = entry

    passed = failed = 0
    for name in case_names():
        state = found.get(name)
        if state is None:
            print(f"case {name}: not run")
        else:
            note = notes.get(name, {})
            detail = "".join(f", {key} {value:.3g}" if isinstance(value, float) else f", {key} {value}" for key, value in note.items())
            print(f"case {name}: {'passed' if state else 'FAILED'}{detail}")
        if state:
            passed += 1
        else:
            failed += 1

    for name, note in notes.items():
        if name not in found:
            print(f"note {name}: " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}" for key, value in note.items()))

    unreachable = [name for name in case_names() if name.startswith("unreachable_")]
    flagged = int(bool(unreachable) and all(found.get(name) for name in unreachable))
    print(f"failed = {failed}")
    print(f"passed = {passed}")
    print(f"unreachable_flagged = {flagged}")


if __name__ == "__main__":
    main()
