from .guard_ring import GuardRing
from .quad import Quad
from .resistor_array import ResistorArray

__all__ = ["GuardRing", "Quad", "ResistorArray"]
