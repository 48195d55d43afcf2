from .guard_ring import GuardRing
from .quad import Quad

__all__ = ["GuardRing", "Quad"]
