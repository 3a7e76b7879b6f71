"""SPICE subcircuits written from the same device lists that the layout draws."""

from dataclasses import dataclass, field
from pathlib import Path

KIT_MOS = ("sg13_lv_pmos", "sg13_lv_nmos")
DIRECTIVES = (".subckt", ".ends", ".include", ".lib", ".param", ".end")


class NetlistError(ValueError):
    """A netlist that is missing or cannot be read line by line."""


def um(value):
    """A length in um as a SPICE value."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nodes)} {self.model} {values}".rstrip()


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)

    def add(self, name, nodes, model, **params):
        if any(instance.name == name for instance in self.instances):
            raise ValueError(f"{self.name}: instance {name} is named twice")
        self.instances.append(Instance(name, list(nodes), model, params))

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def pmos(subckt, name, drain, gate, source, bulk, w, l, ng):
    subckt.add(name, [drain, gate, source, bulk], "sg13_lv_pmos", w=um(w), l=um(l), ng=ng)


def nmos(subckt, name, drain, gate, source, bulk, w, l, ng):
    subckt.add(name, [drain, gate, source, bulk], "sg13_lv_nmos", w=um(w), l=um(l), ng=ng)


def mim(subckt, name, top, bottom, side):
    """A square cap_cmim; the top plate comes first."""
    subckt.add(name, [top, bottom], "cap_cmim", w=um(side), l=um(side))


def rppd(subckt, name, first, second, w, l, bulk="VSS"):
    subckt.add(name, [first, second, bulk], "rppd", w=um(w), l=um(l))


def use_rf_card(subckt, nets):
    """Give rfmode=1 to every kit MOS of subckt with a terminal on one of nets.

    The default card has no gate, well or junction resistance and no
    non-quasi-static charge, so a tank or coupling device on it overstates
    its Q at 5 GHz several times.
    """
    unused = set(nets) - {node for instance in subckt.instances for node in instance.nodes}
    if unused:
        raise ValueError(f"{subckt.name}: no device sits on {sorted(unused)}")
    for instance in subckt.instances:
        if instance.model in KIT_MOS and set(nets) & set(instance.nodes):
            instance.params["rfmode"] = 1


def kit_mos(text, source="netlist"):
    """The kit MOS instances of a SPICE netlist as Instance records.

    Continuation lines are joined. Any element other than a subcircuit call,
    a capacitor or a resistor, and any directive this reader does not know,
    is an error rather than a line passed over.
    """
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{source}:{number}: continuation with nothing to continue")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((number, line))

    devices = []
    for number, line in statements:
        where = f"{source}:{number}"
        first = line.split()[0].lower()
        if first.startswith("."):
            if first not in DIRECTIVES:
                raise NetlistError(f"{where}: unknown directive {first}")
            continue
        if first[0] in "cr":
            continue
        if first[0] != "x":
            raise NetlistError(f"{where}: element {line.split()[0]} is not read")
        tokens = line.split()
        positional = [token for token in tokens if "=" not in token]
        named = [token for token in tokens if "=" in token]
        if tokens[:len(positional)] != positional or len(positional) < 3:
            raise NetlistError(f"{where}: cannot read '{line}'")
        params = {}
        for token in named:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in params:
                raise NetlistError(f"{where}: cannot read the parameter '{token}'")
            params[key.lower()] = value
        model = positional[-1].lower()
        if model not in KIT_MOS:
            continue
        nodes = positional[1:-1]
        if len(nodes) != 4:
            raise NetlistError(f"{where}: {model} needs 4 terminals, not {len(nodes)}")
        if params.get("rfmode", "0") not in ("0", "1"):
            raise NetlistError(f"{where}: rfmode={params['rfmode']} is neither 0 nor 1")
        devices.append(Instance(positional[0][1:], nodes, model, params))
    return devices


def off_rf_card(path, nets):
    """Names of kit MOS in the netlist at path that touch nets without rfmode=1.

    Each of nets must reach at least one kit MOS, so that a renamed port
    cannot leave the check with nothing to look at.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None
    devices = kit_mos(text, str(path))
    reached = {node for device in devices for node in device.nodes}
    absent = set(nets) - reached
    if absent:
        raise NetlistError(f"{path}: no kit MOS sits on {sorted(absent)}")
    return [device.name for device in devices
            if set(nets) & set(device.nodes) and device.params.get("rfmode") != "1"]


def write(path, subckts, title):
    """Write subcircuits to a file whose first line is a title comment."""
    body = "\n".join(subckt.text() for subckt in subckts)
    with open(path, "w") as handle:
        handle.write(f"* {title}\n\n{body}")
