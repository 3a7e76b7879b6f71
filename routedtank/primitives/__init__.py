"""Layout primitives: each returns a cell, its subcircuit and its manifest."""

from routedtank.primitives.guard_ring import guard_ring
from routedtank.primitives.pmos_pair import pmos_pair
from routedtank.primitives.varactor_array import varactor_array

__all__ = ["guard_ring", "pmos_pair", "varactor_array"]
