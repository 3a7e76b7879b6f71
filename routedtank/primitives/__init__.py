"""Layout primitives: each returns a cell, its subcircuit and its manifest."""

from routedtank.primitives.guard_ring import guard_ring
from routedtank.primitives.mim_array import mim_array
from routedtank.primitives.pmos_pair import pmos_pair
from routedtank.primitives.spiral import spiral
from routedtank.primitives.varactor_array import varactor_array

__all__ = ["guard_ring", "mim_array", "pmos_pair", "spiral", "varactor_array"]
