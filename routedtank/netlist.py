"""SPICE subcircuits written from the same device lists that the layout draws."""

from dataclasses import dataclass, field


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


def write(path, subckts, title):
    """Write subcircuits to a file whose first line is a title comment."""
    body = "\n".join(subckt.text() for subckt in subckts)
    with open(path, "w") as handle:
        handle.write(f"* {title}\n\n{body}")
