import sys
from dataclasses import dataclass
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTIONS = ("as", "ad", "ps", "pd")
# A swapped finger's drain is the merged device's source, so its junctions change places.
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix, such as 0.1005p or 57f."""
    lowered = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if lowered.endswith(suffix) and lowered != suffix:
            try:
                return float(lowered[: -len(suffix)]) * SCALES[suffix]
            except ValueError:
                break
    return float(lowered)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: list
    line: str

    def value(self, key):
        for name, text in self.parameters:
            if name == key:
                return number(text)
        return None

    @property
    def count(self):
        multiplier = self.value("m")
        return 1 if multiplier is None else multiplier

    def key(self):
        """Fingers of one device share this: model, gate, bulk, the unordered drain and source,
        and every parameter but the junctions and the multiplier."""
        drain, gate, source, bulk = self.nodes
        others = tuple((name, number(text)) for name, text in self.parameters if name not in JUNCTIONS + ("m",))
        return self.model, gate, bulk, frozenset((drain, source)), others


def parse_device(line, number_in_file):
    words = line.split()
    positional = []
    parameters = []
    for word in words:
        if "=" in word:
            name, _, text = word.partition("=")
            if not name or not text:
                raise MergeError(f"line {number_in_file}: parameter '{word}' has no name or no value")
            parameters.append((name.lower(), text))
        elif parameters:
            raise MergeError(f"line {number_in_file}: '{word}' follows the parameters")
        else:
            positional.append(word)
    if len(positional) < 3:
        raise MergeError(f"line {number_in_file}: a device needs a name, nodes and a model: {line.strip()}")
    device = Device(positional[0], positional[1:-1], positional[-1], parameters, line)
    for name, text in parameters:
        if name in JUNCTIONS + ("w", "l", "m"):
            try:
                number(text)
            except ValueError:
                raise MergeError(f"line {number_in_file}: {name}={text} is not a number") from None
    return device


def is_transistor(device):
    return len(device.nodes) == 4 and device.value("w") is not None and device.value("l") is not None


def logical_lines(text):
    """Lines with their '+' continuations joined, each with the number of its first physical line."""
    lines = []
    for number_in_file, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number_in_file, line])
    return lines


def format_number(value):
    return f"{value:.9g}"


def merged_line(fingers):
    first = fingers[0]
    total = sum(finger.count for finger in fingers)
    sums = {key: 0.0 for key in JUNCTIONS}
    present = {key: False for key in JUNCTIONS}
    for finger in fingers:
        swapped = finger.nodes[0] != first.nodes[0]
        for key in JUNCTIONS:
            value = finger.value(key)
            if value is None:
                continue
            target = SWAPPED[key] if swapped else key
            sums[target] += value * finger.count
            present[target] = True
    parameters = []
    for name, text in first.parameters:
        if name in JUNCTIONS:
            text = format_number(sums[name] / total)
        elif name == "m":
            continue
        parameters.append(f"{name}={text}")
    for key in JUNCTIONS:
        if present[key] and key not in dict(first.parameters):
            parameters.append(f"{key}={format_number(sums[key] / total)}")
    parameters.append(f"m={format_number(total)}")
    return " ".join([first.name, *first.nodes, first.model, *parameters])


def merge(text):
    """The netlist with parallel fingers of each transistor merged into one instance, and the
    counts of transistors before and after."""
    entries = []
    groups = {}
    for number_in_file, line in logical_lines(text):
        if line[:1] in ("X", "x", "M", "m"):
            device = parse_device(line, number_in_file)
            if is_transistor(device):
                key = device.key()
                if key in groups:
                    groups[key].append(device)
                else:
                    groups[key] = [device]
                    entries.append(key)
                continue
        entries.append(line)
    lines = []
    for entry in entries:
        if isinstance(entry, tuple):
            fingers = groups[entry]
            lines.append(merged_line(fingers) if len(fingers) > 1 else fingers[0].line)
        else:
            lines.append(entry)
    before = sum(len(fingers) for fingers in groups.values())
    return "\n".join(lines) + "\n", before, len(groups)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("merge_fingers: name the extracted netlist and the merged one to write", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text, before, after = merge(source.read_text())
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    except MergeError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"merge_fingers: {source}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
