"""Routes drawn in pairs, as a route and its mirror image, with their vias counted."""

from dataclasses import dataclass, field

from routedtank import tech
from routedtank.primitives.draw import Rect, box, cuts


class RouteError(ValueError):
    """A route pair that would not be balanced."""


@dataclass
class Route:
    """A net's wiring as metal rectangles and via arrays, in the cell's um."""

    net: str
    metal: list = field(default_factory=list)
    vias: list = field(default_factory=list)

    def wire(self, layer, rect):
        if layer not in tech.LAYERS or layer in tech.CUTS:
            raise RouteError(f"{self.net}: {layer} is not a metal layer")
        self.metal.append((layer, rect))
        return self

    def via(self, layer, rect):
        """Cuts of layer over rect, with the landing metal of both levels."""
        if layer not in tech.VIA_METALS:
            raise RouteError(f"{self.net}: {layer} is not a via layer")
        self.vias.append((layer, rect))
        for metal in tech.VIA_METALS[layer]:
            self.metal.append((metal, rect))
        return self

    def stack(self, rect, lower, upper):
        """Vias over rect from metal lower up to metal upper."""
        start, stop = tech.METALS.index(lower), tech.METALS.index(upper)
        if stop <= start:
            raise RouteError(f"{self.net}: a stack must rise from {lower} to {upper}")
        names = list(tech.VIA_METALS)
        for level in range(start, stop):
            self.via(names[level], rect)
        return self

    def mirrored(self, axis_x, net=None):
        def flip(rect):
            return Rect(2 * axis_x - rect.x1, rect.y0, 2 * axis_x - rect.x0, rect.y1)
        return Route(net or self.net, [(layer, flip(rect)) for layer, rect in self.metal],
                     [(layer, flip(rect)) for layer, rect in self.vias])

    @property
    def length(self):
        """Centreline length of the metal, counting each rectangle along its long side."""
        return sum(max(rect.width, rect.height) for _, rect in self.metal)


def draw(cell, route):
    """Draw the route in cell and return its cut count by via layer."""
    for layer, rect in route.metal:
        box(cell, layer, rect)
    counts = {}
    for layer, rect in route.vias:
        counts[layer] = counts.get(layer, 0) + cuts(cell, layer, rect)
    return counts


def pair(cell, name, first, second, length_tolerance=None):
    """Draw two routes that must carry equal vias; returns the pair's manifest entry.

    With length_tolerance (a fraction), the two centreline lengths must also
    agree within it.
    """
    counts = [draw(cell, first), draw(cell, second)]
    if counts[0] != counts[1]:
        raise RouteError(f"{name}: {first.net} has vias {counts[0]} and {second.net} has {counts[1]}")
    lengths = [first.length, second.length]
    if length_tolerance is not None:
        longest = max(lengths)
        if longest <= 0 or (longest - min(lengths)) / longest > length_tolerance:
            raise RouteError(f"{name}: lengths {lengths[0]:.3f} and {lengths[1]:.3f} um "
                             f"differ by more than {length_tolerance:.1%}")
    return {"name": name, "routes": [
        {"net": route.net, "vias": count, "length_um": round(length, 3),
         "metal": [{"layer": layer, "box": rect.as_list()} for layer, rect in route.metal]}
        for route, count, length in zip((first, second), counts, lengths)]}


def mirrored_pair(cell, name, route, axis_x, net=None):
    """Draw route and its mirror image about x = axis_x, on net (default the same net)."""
    if abs(tech.snap(2 * axis_x) - 2 * axis_x) > 1e-6:
        raise RouteError(f"{name}: the axis x = {axis_x} is not on the half grid")
    entry = pair(cell, name, route, route.mirrored(axis_x, net))
    entry["axis_x"] = axis_x
    return entry
