"""Reading and checking the parameter files of the blocks."""

import tomllib
from pathlib import Path

from routedtank import tech


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or out of range."""


# the hand-written inputs of qvco.toml
INPUTS = {
    "switch": {
        "l": (float, 0.13, 10.0),
        "finger_w": (float, 2.0, 10.0),
        "dummy_fingers": (int, 1, 8),
    },
    "varactor": {
        "finger_w": (float, 0.5, 10.0),
        "fingers": (int, 1, 32),
    },
    "layout": {
        "ring_width": (float, 0.3, 5.0),
        "ring_clearance": (float, 0.65, 10.0),
        "strap_width": (float, 0.5, 5.0),
        "track_width": (float, 0.5, 5.0),
    },
    "mim_array": {
        "rows": (int, 1, 16),
    },
    "tank": {
        "frequency_ghz": (float, 1.0, 20.0),
        "tuning_range_pct": (float, 1.0, 50.0),
        "load_ff": (float, 0.0, 1000.0),
        "wiring_ff": (float, 0.0, 1000.0),
        "smallest_c2_ff": (float, 0.0, 1000.0),
    },
    "spiral": {
        "turns": (int, 2, 8),
        "width_um": (float, 2.0, 30.0),
        "spacing_um": (float, 2.1, 30.0),
    },
    "halves": {
        "turns": (int, 1, 2),
        "width_um": (float, 2.0, 30.0),
        "spacing_um": (float, 2.1, 30.0),
    },
    "floorplan": {
        "gap_um": (float, 50.0, 1000.0),
        "side_offset_um": (float, 20.0, 1000.0),
    },
    "core": {
        "gate_to_switch": (float, 0.25, 4.0),
        "gate_instances": (int, 1, 64),
        "tail_room_v": (float, 0.0, 1.0),
        "widest_switch_um": (float, 16.0, 2000.0),
        "supply_budget_ma": (float, 0.5, 20.0),
    },
    "mirror": {
        "ibias_ua": (float, 1.0, 1000.0),
        "l": (float, 0.13, 10.0),
        "finger_w": (float, 0.15, 10.0),
        "reference_fingers": (int, 1, 64),
        "sink_fingers": (int, 1, 64),
        "reference_resistor_kohm": (float, 0.1, 100.0),
        "resistor_w": (float, 0.5, 10.0),
        "follower_w": (float, 0.15, 1000.0),
        "follower_l": (float, 0.13, 10.0),
        "follower_fingers": (int, 1, 256),
        "load_fingers": (int, 1, 256),
        "bypass_side_um": (float, 7.0, 100.0),
    },
    "enable": {
        "switch_w": (float, 0.15, 1000.0),
        "switch_fingers": (int, 1, 256),
        "buffer_pmos_w": (float, 0.15, 100.0),
        "buffer_nmos_w": (float, 0.15, 100.0),
    },
    "level_shift": {
        "shift_v": (float, 0.0, 0.5),
        "bypass_side_um": (float, 7.0, 100.0),
        "resistor_w": (float, 0.5, 10.0),
    },
    "wells": {
        "resistor_kohm": (float, 10.0, 1000.0),
        "resistor_w": (float, 0.5, 10.0),
        "drop_v": (float, 0.05, 0.6),
    },
    # static phase error per percent of tank offset, measured at VTUNE 0, 0.6, 0.9 and 1.2 V
    "budget": {
        "deg_per_pct_0v0": (float, 1.0, 10000.0),
        "deg_per_pct_0v6": (float, 1.0, 10000.0),
        "phase_limit_deg": (float, 0.01, 90.0),
        "samples": (int, 30, 1000),
        "seed": (int, 1, 2 ** 31),
    },
}

# the sizes that routedtank.sizing derives and writes to the file named by 'sizes'
SIZES = {
    "switch": {"w": (float, 1.0, 2000.0)},
    "varactor": {"l": (float, 0.13, 10.0), "instances": (int, 1, 256)},
    "common_gate": {"w": (float, 1.0, 2000.0), "instances": (int, 1, 64)},
    "mim": {"c1_ff": (float, 1.0, 100000.0), "c2_ff": (float, 1.0, 100000.0),
            "c1_side_um": (float, 1.0, 500.0), "c2_side_um": (float, 1.0, 500.0)},
    "bias": {"side_current_ma": (float, 0.001, 10.0), "level_shift_v": (float, -1.0, 1.0)},
    "spiral": {"inner_um": (float, 1.0, 1000.0)},
    "wells": {"tracking_kohm": (float, 1.0, 100000.0)},
    "halves": {"inner_um": (float, 1.0, 1000.0)},
    "floorplan": {"lext_nh": (float, 0.0, 10.0), "rext_ohm": (float, 0.0, 100.0),
                  "k_halves": (float, -1.0, 1.0), "k_cores": (float, -1.0, 1.0)},
}

# the candidate varactor lengths of the sizing, those of the characterisation
VARACTOR_LENGTHS = (0.26, 0.5, 1.0)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from None


def load(path, sized=True):
    """Load and check a parameter file, returning a plain dictionary.

    The file names its derived sizes with the key 'sizes', a path beside it.
    With sized, they are read, checked and merged into its tables; without,
    only the hand-written inputs are returned, as the sizing reads them.
    """
    path = Path(path)
    data = read(path)
    name = data.pop("sizes", None)
    if not isinstance(name, str):
        raise ParameterError(f"{path}: the key 'sizes' must name the file of derived sizes")
    values = check(data, str(path), INPUTS)
    if not sized:
        return values
    sizes_path = path.parent / name
    derived = check_tables(read(sizes_path), str(sizes_path), SIZES)
    # the two schemas share no key, so a size given by hand fails as an unknown key
    for table, fields in derived.items():
        values.setdefault(table, {}).update(fields)
    return check_layout(values, str(path))


def check(data, source="parameters", schema=INPUTS):
    kit = data.get("kit")
    if kit is None:
        raise ParameterError(f"{source}: the key 'kit' is missing")
    if kit != tech.KIT:
        raise ParameterError(f"{source}: kit '{kit}' is not supported, only '{tech.KIT}' is")
    rest = {key: value for key, value in data.items() if key != "kit"}
    return dict(kit=kit, **check_tables(rest, source, schema))


def check_tables(data, source, schema):
    checked = {}
    for section, fields in schema.items():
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

    unknown = set(data) - set(schema)
    if unknown:
        raise ParameterError(f"{source}: unknown tables {sorted(unknown)}")
    return checked


def check_layout(checked, source):
    """Rules that tie sizes to the drawing: whole fingers and the PCell's limits."""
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
