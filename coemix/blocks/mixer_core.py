# Mixer core
from dataclasses import dataclass, field

from ..layout import Label, Layout
from ..primitives.base import Primitive
from ..primitives.quad import Quad
from ..primitives.resistor_array import ResistorArray

GAP = 2.0
M4 = 0.6

# cp leaves the array 1.8 um inside its ring box, as layout() draws it
DROP_INSET = 1.8
TOLERANCE = 1e-9


def via3(out, x, y):
    out.rect("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def down_to_m1(out, x, y):
    """Stack from metal4 down to metal1 at one point."""
    via3(out, x, y)
    out.rect("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    out.rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
    out.rect("m2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    out.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


@dataclass
class MixerCore(Primitive):
    """The isolated quad with R_S from each rf input to its C node and R_G from each C node to vss."""
    name: str = "coemix_core"
    quad: Quad = field(default_factory=lambda: Quad(name="coemix_quad"))
    resistors: ResistorArray = field(default_factory=lambda: ResistorArray(
        name="coemix_res_rs_rg", units={"rsp": 20, "rsn": 20, "rgp": 1, "rgn": 1}))
    template = "mixer_core.spice.j2"

    def ports(self):
        return ["rf_p", "rf_n", "vp", "vn", "lo_p", "lo_n", "vbody", "vdd", "vss"]

    def check(self):
        super().check()
        if not isinstance(self.quad, Quad):
            raise ValueError(f"MixerCore quad must be a Quad, not {self.quad!r}")
        if not isinstance(self.resistors, ResistorArray):
            raise ValueError(f"MixerCore resistors must be a ResistorArray, not {self.resistors!r}")
        self.quad.check()
        self.resistors.check()
        if not self.quad.isolated:
            raise ValueError("MixerCore needs the isolated quad")
        if list(self.resistors.units) != ["rsp", "rsn", "rgp", "rgn"]:
            raise ValueError(f"MixerCore resistors must hold rsp, rsn, rgp and rgn in that order, "
                             f"not {list(self.resistors.units)}")
        if self.resistors.units["rsp"] != self.resistors.units["rsn"] or \
                self.resistors.units["rgp"] != self.resistors.units["rgn"]:
            raise ValueError(f"MixerCore resistors need equal units on both sides, not {dict(self.resistors.units)}")

        # the core's deck holds all three subcircuits, and SPICE ignores case
        names = [self.name.lower(), self.quad.name.lower(), self.resistors.name.lower()]
        if len(set(names)) < 3:
            raise ValueError(f"MixerCore, its quad and its resistors need three different cell names, "
                             f"not {self.name}, {self.quad.name} and {self.resistors.name}")

        # place cp's drop to metal4 right of the quad's cp spine, or cn's drop crosses cp's strap
        dx = self.quad.layout().bbox()[0] - self.resistors.layout().bbox()[0]
        drop = self.resistors.core_box()[2] - DROP_INSET + dx
        _, spines = self.quad.spine_centres(self.quad.row_width())
        if spines["cp"] > drop + TOLERANCE:
            raise ValueError(f"MixerCore resistor array is too narrow for its quad: the cp drop at x = {drop:.3f} um "
                             f"lies left of the quad's cp spine at x = {spines['cp']:.3f} um, so the cp and cn "
                             f"straps would cross on metal4")

    def b_side(self, resistor):
        """Track on which a resistor's b end leaves: its last unit's free head."""
        return "top" if self.resistors.units[resistor] % 2 else "bottom"

    def context(self):
        self.check()
        return {"name": self.name, "ports": self.ports(), "quad": self.quad.name, "resistors": self.resistors.name}

    def layout(self):
        out = Layout()
        quad, array = self.quad.layout(), self.resistors.layout()
        qx0, qy0, qx1, qy1 = quad.bbox()
        ax0, ay0, ax1, ay1 = array.bbox()

        # place the array below the quad, left edges aligned
        dx, dy = qx0 - ax0, qy0 - GAP - ay1
        out.rects += quad.rects
        out.add(Layout(rects=array.rects), dx, dy)

        # keep the quad's port labels that are core ports, renamed
        names = {"lop": "lo_p", "lon": "lo_n", "vp": "vp", "vn": "vn", "vbody": "vbody", "vdd": "vdd", "vss": "vss"}
        for label in quad.labels:
            if label.text in names:
                out.labels.append(Label(names[label.text], label.layer, label.x0, label.y0, label.x1, label.y1))

        # rf inputs on the array's left terminals
        array_box = self.resistors.core_box()
        left = array_box[0] + 0.2 + dx
        right = array_box[2] - 0.2 + dx
        r = self.resistors
        for net, resistor in (("rf_p", "rsp"), ("rf_n", "rsn")):
            y = r.track_y(resistor, "bottom") + dy
            out.label(net, "m3", left, y - 0.25, left + 0.5, y + 0.25)

        # C nodes: the b ends of R_S and R_G up to the quad's spines on metal4
        _, spines = self.quad.spine_centres(self.quad.row_width())
        for net, (rs, rg), x, level in (("cp", ("rsp", "rgp"), right - 1.6, 0.0),
                                        ("cn", ("rsn", "rgn"), right - 0.6, 1.5)):
            low = r.track_y(rs, self.b_side(rs)) + dy
            high = r.track_y(rg, self.b_side(rg)) + dy
            via3(out, x, low)
            via3(out, x, high)
            out.rect("m4", x - M4 / 2, min(low, high) - M4 / 2, x + M4 / 2, level + M4 / 2)
            out.rect("m4", spines[net] - M4 / 2, level - M4 / 2, x + M4 / 2, level + M4 / 2)
            via3(out, spines[net], level)

        # shared strap: both R_G vss ends joined, then one drop to the array's ring
        strap = left + 0.4
        top = r.track_y("rgp", "bottom") + dy
        via3(out, strap, top)
        via3(out, strap, r.track_y("rgn", "bottom") + dy)
        ring = array_box[1] - 0.205 + dy
        out.rect("m4", strap - M4 / 2, ring - M4 / 2, strap + M4 / 2, top + M4 / 2)
        down_to_m1(out, strap, ring)

        # tie the array's ring to the quad's outer ring
        out.rect("m1", qx0 + 2.0, qy0 - GAP - 0.2, qx0 + 4.0, qy0 + 0.2)
        return out
