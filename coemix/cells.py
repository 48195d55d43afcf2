# Reference cells
from .blocks.mixer_core import MixerCore
from .primitives import GuardRing, Quad, ResistorArray

# Unit of 10 kOhm at tt: 1.41 um wide, 6.575 um of drawn body

REFERENCE = {
    "coemix_quad": Quad(name="coemix_quad", w=11.0, l=1.1, fingers=12, rows=2, isolated=True),
    "coemix_quad_small": Quad(name="coemix_quad_small", w=2.0, l=0.5, fingers=2, rows=1, isolated=False),
    "coemix_quad_rows4": Quad(name="coemix_quad_rows4", w=3.0, l=0.5, fingers=8, rows=4, isolated=True),
    "coemix_res_rs_rg": ResistorArray(name="coemix_res_rs_rg", width=1.41, unit_length=6.575,
                                      units={"rsp": 20, "rsn": 20, "rgp": 1, "rgn": 1}),
    "coemix_res_rf": ResistorArray(name="coemix_res_rf", width=1.41, unit_length=6.575,
                                   units={"rfp": 30, "rfn": 30}),
    "coemix_guard_ring": GuardRing(name="coemix_guard_ring", inner=(0.0, 0.0, 10.0, 10.0), tap="p", net="vss"),
}

REFERENCE["coemix_core"] = MixerCore(name="coemix_core", quad=REFERENCE["coemix_quad"],
                                     resistors=REFERENCE["coemix_res_rs_rg"])
