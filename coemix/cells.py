# Reference cells
from .primitives import GuardRing, Quad

REFERENCE = {
    "coemix_quad": Quad(name="coemix_quad", w=11.0, l=1.1, fingers=12, rows=2, isolated=True),
    "coemix_quad_small": Quad(name="coemix_quad_small", w=2.0, l=0.5, fingers=2, rows=1, isolated=False),
    "coemix_quad_rows4": Quad(name="coemix_quad_rows4", w=3.0, l=0.5, fingers=8, rows=4, isolated=True),
    "coemix_guard_ring": GuardRing(name="coemix_guard_ring", inner=(0.0, 0.0, 10.0, 10.0), tap="p", net="vss"),
}
