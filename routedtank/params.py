"""Reading and checking the parameter files of the blocks."""

import tomllib
from pathlib import Path

from routedtank import tech


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or out of range."""


SCHEMA = {
    "switch": {
        "w": (float, 1.0, 2000.0),
        "l": (float, 0.13, 10.0),
        "finger_w": (float, 2.0, 10.0),
        "dummy_fingers": (int, 1, 8),
    },
    "varactor": {
        "l": (float, 0.13, 10.0),
        "finger_w": (float, 0.5, 10.0),
        "fingers": (int, 1, 32),
        "instances": (int, 1, 64),
    },
    "layout": {
        "ring_width": (float, 0.3, 5.0),
        "ring_clearance": (float, 0.65, 10.0),
        "strap_width": (float, 0.5, 5.0),
        "track_width": (float, 0.5, 5.0),
    },
}


def load(path):
    """Load and check a parameter file, returning a plain dictionary."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from None
    return check(data, str(path))


def check(data, source="parameters"):
    kit = data.get("kit")
    if kit is None:
        raise ParameterError(f"{source}: the key 'kit' is missing")
    if kit != tech.KIT:
        raise ParameterError(f"{source}: kit '{kit}' is not supported, only '{tech.KIT}' is")

    checked = {"kit": kit}
    for section, fields in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise ParameterError(f"{source}: the table [{section}] is missing")
        unknown = set(table) - set(fields)
        if unknown:
            raise ParameterError(f"{source}: [{section}] has unknown keys {sorted(unknown)}")
        checked[section] = {}
        for name, (kind, low, high) in fields.items():
            if name not in table:
                raise ParameterError(f"{source}: [{section}] {name} is missing")
            value = table[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{source}: [{section}] {name} must be a number, not {value!r}")
            if kind is int and not isinstance(value, int):
                raise ParameterError(f"{source}: [{section}] {name} must be a whole number, not {value!r}")
            if not low <= value <= high:
                raise ParameterError(f"{source}: [{section}] {name} = {value} lies outside {low} to {high}")
            checked[section][name] = kind(value)

    unknown = set(data) - set(SCHEMA) - {"kit"}
    if unknown:
        raise ParameterError(f"{source}: unknown tables {sorted(unknown)}")

    switch = checked["switch"]
    half = switch["w"] / 2
    fingers = half / switch["finger_w"]
    if abs(fingers - round(fingers)) > 1e-6 or round(fingers) % 2:
        raise ParameterError(
            f"{source}: [switch] w / 2 / finger_w = {fingers:g} must be an even whole number of fingers")
    if round(fingers) > 100:
        raise ParameterError(f"{source}: [switch] {round(fingers)} fingers per half exceed the PCell's 100")
    if checked["varactor"]["fingers"] * checked["varactor"]["finger_w"] > 1000:
        raise ParameterError(f"{source}: [varactor] instance width is too large")
    return checked
