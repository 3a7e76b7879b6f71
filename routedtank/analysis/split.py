"""Schematic variant of the QVCO with its RF devices split into instances of fewer fingers.

    python3 -m routedtank.analysis.split IN OUT [--fingers 2] [--varactor-fingers 1]

The kit draws a width and length offset once per MOS instance, whatever its
finger count, so the simulated mismatch of a device depends on how its
fingers are split into instances. The variant keeps every device's total
width, length and card, and repeats each instance of the switches, of M1 to
M4 and of the varactors as instances of the given finger count. It is a
study netlist: the cells are not drawn this way.
"""

import re
import sys
from pathlib import Path

from routedtank import measure

DEVICE = re.compile(r"^(?P<name>X\S+)\s+(?P<nodes>(?:\S+\s+){4})(?P<model>sg13_lv_pmos)\s+(?P<params>.*)$")
PARAM = re.compile(r"(\w+)=(\S+)")
# instance names of the switches, M1 to M4 and the varactors in the schematic
SWITCHES = re.compile(r"^X[AB]_(left|right)$")
COMMON_GATE = re.compile(r"^XM[1-4]_\d+$")
VARACTORS = re.compile(r"^X[cd]_var\d+$")


class SplitError(ValueError):
    """A netlist that cannot be split as asked."""


def microns(text):
    if not text.endswith("u"):
        raise SplitError(f"width {text} is not given in um")
    return float(text[:-1])


def split_line(line, fingers):
    """The instance lines that replace one device line, each with the given finger count."""
    match = DEVICE.match(line)
    params = dict(PARAM.findall(match["params"]))
    total = int(params.get("ng", "1"))
    if total % fingers:
        raise SplitError(f"{match['name']}: {total} fingers do not split into instances of {fingers}")
    if "m" in params:
        raise SplitError(f"{match['name']}: a multiplier cannot be split")
    width = microns(params["w"]) * fingers / total
    rest = " ".join(f"{key}={value}" for key, value in params.items() if key not in ("w", "ng"))
    return [f"{match['name']}_{k} {match['nodes']}{match['model']} w={width:g}u ng={fingers} {rest}".rstrip()
            for k in range(total // fingers)]


def split(text, fingers=2, varactor_fingers=1):
    """The netlist text with every switch, common-gate device and varactor split; the counts of each kind."""
    lines, counts = [], {"switches": 0, "common_gate": 0, "varactors": 0}
    for line in text.splitlines():
        match = DEVICE.match(line)
        kind = None
        if match and "rfmode=1" in match["params"]:
            name = match["name"]
            kind = ("switches" if SWITCHES.match(name) else "common_gate" if COMMON_GATE.match(name)
                    else "varactors" if VARACTORS.match(name) else None)
        if kind is None:
            lines.append(line)
            continue
        replaced = split_line(line, varactor_fingers if kind == "varactors" else fingers)
        counts[kind] += len(replaced)
        lines.extend(replaced)
    missing = [kind for kind, count in counts.items() if count == 0]
    if missing:
        raise SplitError(f"no {', '.join(missing)} found to split")
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = measure.Parser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--fingers", type=int, default=2)
    parser.add_argument("--varactor-fingers", type=int, default=1)
    args = parser.parse_args(argv)
    if args.fingers < 1 or args.varactor_fingers < 1:
        parser.error("finger counts must be 1 or more")
    try:
        text, counts = split(Path(args.source).read_text(), args.fingers, args.varactor_fingers)
    except (OSError, SplitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text(f"* split by routedtank.analysis.split from {args.source}\n" + text)
    print(" ".join(f"{kind} = {count}" for kind, count in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
