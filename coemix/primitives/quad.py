# Cross-coupled MOS quad
import math
from dataclasses import dataclass

from ..layout import GRID, Layout
from .base import Primitive, need_flag, need_integer, need_number
from .guard_ring import GuardRing

# Device terminals (drain, source) and gates, as in the mixer's Fig. 1
DEVICES = {
    "M1": ("vp", "cp", "lop"),
    "M2": ("vn", "cp", "lon"),
    "M3": ("vp", "cn", "lon"),
    "M4": ("vn", "cn", "lop"),
}

# One common-centroid group: the diffusion runs vp cp vn cn vp cn vn cp vp
GROUP = ["M1", "M2", "M4", "M3", "M3", "M4", "M2", "M1"]
ROW_END_NET = "vp"

# Finger and routing geometry (um)
DIFFUSION = 0.29
CONTACT = 0.17
STRIP = 0.40
GATE_CONTACT = (0.22, 0.39)
GATE_CONTACT_INSET = 0.1
GATE_BUS = (0.14, 0.47)
DUMMY_CONTACT = (0.72, 0.89)
DUMMY_LI = (0.64, 0.97)
NEAR_BUS = (1.1, 1.6)
FAR_BUS = (1.9, 2.4)
ROW_GAP = 0.6
SPINE_WIDTH = 0.5
SPINE_PITCH = 1.0
SPINE_OFFSET = 1.5
RING_MARGIN = 0.8
TAP_WIDTH = 0.41

# Isolated p-well: the n-well ring straddles the deep n-well edge
NWELL_RING = 1.7
NWELL_INSIDE_DNWELL = 1.2
PTAP_TO_NWELL = 0.4

SPINE_ORDER = ["lop", "lon", "cp", "cn", "vp", "vn"]


@dataclass
class Finger:
    index: int
    row: int
    device: str
    drain: str
    gate: str
    source: str
    x: float
    area_d: float = 0.0
    area_s: float = 0.0
    perimeter_d: float = 0.0
    perimeter_s: float = 0.0

    @property
    def dummy(self):
        return self.device == "dummy"


@dataclass
class Quad(Primitive):
    """Four nfet_01v8 devices placed common-centroid, with end dummies and guard rings."""
    name: str = "coemix_quad"
    w: float = 11.0
    l: float = 1.1
    fingers: int = 12
    rows: int = 2
    isolated: bool = True
    template = "quad.spice.j2"

    def check(self):
        super().check()
        need_number("Quad", "w", self.w, grid=True)
        need_number("Quad", "l", self.l, grid=True)
        need_integer("Quad", "fingers", self.fingers, 1)
        need_integer("Quad", "rows", self.rows, 1)
        need_flag("Quad", "isolated", self.isolated)
        if self.fingers % self.rows:
            raise ValueError(f"Quad fingers of {self.fingers} per device do not divide into {self.rows} rows")
        if (self.fingers // self.rows) % 2:
            raise ValueError(f"Quad rows need an even number of fingers per device, not {self.fingers // self.rows}")
        if self.w < 1.0:
            raise ValueError(f"Quad w of {self.w} um is under 1 um and leaves no room for the contacts")
        if self.l < 0.15:
            raise ValueError(f"Quad l of {self.l} um is under the kit's 0.15 um")

    @property
    def body(self):
        return "vbody" if self.isolated else "vss"

    def ports(self):
        ports = ["cp", "cn", "vp", "vn", "lop", "lon"]
        return ports + (["vbody", "vdd", "vss"] if self.isolated else ["vss"])

    @property
    def pitch(self):
        return self.l + DIFFUSION

    def row_devices(self):
        groups = self.fingers // self.rows // 2
        return ["dummy"] + GROUP * groups + ["dummy"]

    def row_nets(self):
        """Diffusion node of every column in a row, left to right."""
        nets = [ROW_END_NET, ROW_END_NET]
        for device in self.row_devices()[1:-1]:
            drain, source, _ = DEVICES[device]
            if nets[-1] == drain:
                nets.append(source)
            elif nets[-1] == source:
                nets.append(drain)
            else:
                raise ValueError(f"{device} does not join the diffusion at {nets[-1]}")
        nets.append(ROW_END_NET)
        return nets

    def row_width(self):
        """Length of a row's diffusion, dummies included."""
        return len(self.row_devices()) * self.pitch + DIFFUSION

    def top_gate(self, row):
        return "lop" if row % 2 == 0 else "lon"

    def finger_list(self):
        """Every finger with its nets, position and share of the diffusion."""
        self.check()
        devices = self.row_devices()
        nets = self.row_nets()
        count = len(devices)
        fingers = []
        for row in range(self.rows):
            for i, device in enumerate(devices):
                left, right = nets[i], nets[i + 1]
                if device == "dummy":
                    drain, gate, source = left, self.body, right
                else:
                    drain, source, gate = DEVICES[device]
                finger = Finger(len(fingers), row, device, drain, gate, source, i * self.pitch + DIFFUSION)

                # split each shared column between its two fingers
                for column, side in ((i, left), (i + 1, right)):
                    shared = 2 if 0 < column < count else 1
                    area = DIFFUSION * self.w / shared
                    perimeter = 2 * DIFFUSION / shared + (self.w if shared == 1 else 0.0)
                    if side == drain and not finger.area_d:
                        finger.area_d, finger.perimeter_d = area, perimeter
                    else:
                        finger.area_s, finger.perimeter_s = area, perimeter
                fingers.append(finger)
        return fingers

    def context(self):
        return {"name": self.name, "ports": self.ports(), "body": self.body,
                "w": self.w, "l": self.l, "fingers": self.finger_list()}

    # Layout

    def row_layout(self, row, ring_li):
        out = Layout()
        w, l, s, p = self.w, self.l, DIFFUSION, self.pitch
        devices = self.row_devices()
        nets = self.row_nets()
        width = self.row_width()
        top = self.top_gate(row)
        half = CONTACT / 2
        inset = self.gate_contact_inset()
        out.rect("ndiff", 0, 0, width, w)

        # source and drain columns: contact, li, mcon and a metal1 strip to the net's bus
        for k, net in enumerate(nets):
            cx = k * p + s / 2
            out.rect("li", cx - half, 0.06, cx + half, w - 0.06)
            out.rect("ndc", cx - half, 0.14, cx + half, w - 0.14)
            out.rect("mcon", cx - half, 0.14, cx + half, w - 0.14)
            bus = self.bus_y(net, row)
            if bus[0] > 0:
                out.rect("m1", cx - STRIP / 2, 0.08, cx + STRIP / 2, bus[1] - 0.05)
            else:
                out.rect("m1", cx - STRIP / 2, bus[0] + 0.05, cx + STRIP / 2, w - 0.08)
            out.rect("via1", cx - 0.13, (bus[0] + bus[1]) / 2 - 0.13, cx + 0.13, (bus[0] + bus[1]) / 2 + 0.13)

        # gates: contacted on the side of their bus, dummies on both sides
        for i, device in enumerate(devices):
            x0, x1 = i * p + s, (i + 1) * p
            if device == "dummy":
                out.rect("poly", x0, -DUMMY_CONTACT[1] - 0.08, x1, w + DUMMY_CONTACT[1] + 0.08)
                outward = ring_li[0] if i == 0 else ring_li[1]
                for sign, base in ((1, w), (-1, 0.0)):
                    cy = sorted((base + sign * DUMMY_CONTACT[0], base + sign * DUMMY_CONTACT[1]))
                    ly = sorted((base + sign * DUMMY_LI[0], base + sign * DUMMY_LI[1]))
                    out.rect("pc", x0 + inset, cy[0], x1 - inset, cy[1])
                    out.rect("li", min(x0, outward), ly[0], max(x1, outward), ly[1])
                continue
            gate = DEVICES[device][2]
            if gate == top:
                out.rect("poly", x0, -0.13, x1, w + GATE_BUS[1])
                out.rect("pc", x0 + inset, w + GATE_CONTACT[0], x1 - inset, w + GATE_CONTACT[1])
            else:
                out.rect("poly", x0, -GATE_BUS[1], x1, w + 0.13)
                out.rect("pc", x0 + inset, -GATE_CONTACT[1], x1 - inset, -GATE_CONTACT[0])
        return out, width

    def gate_contact_inset(self):
        """Gap between a gate's edge and its contact, narrowed on short gates so the contact keeps its 0.17 um."""
        room = math.floor((self.l - CONTACT) / 2 / GRID + 1e-6) * GRID
        return round(min(GATE_CONTACT_INSET, max(0.0, room)), 4)

    def bus_y(self, net, row):
        """Vertical extent of a row's bus for a net, relative to the diffusion.

        The p and n nets swap their near and far buses from row to row, so both sides see the same wiring.
        """
        near = ("cp", "vp") if row % 2 == 0 else ("cn", "vn")
        low, high = NEAR_BUS if net in near else FAR_BUS
        if net in ("cp", "cn"):
            return (self.w + low, self.w + high)
        return (-high, -low)

    def row_pitch(self):
        return self.w + 2 * FAR_BUS[1] + ROW_GAP

    def spine_centres(self, width):
        left = {net: -SPINE_OFFSET - k * SPINE_PITCH for k, net in enumerate(SPINE_ORDER)}
        right = {net: width + SPINE_OFFSET + k * SPINE_PITCH for k, net in enumerate(SPINE_ORDER)}
        return left, right

    def core_box(self, width):
        """The box inside the innermost ring."""
        left, right = self.spine_centres(width)
        x0 = min(left.values()) - SPINE_WIDTH / 2 - RING_MARGIN
        x1 = max(right.values()) + SPINE_WIDTH / 2 + RING_MARGIN
        y0 = -FAR_BUS[1] - RING_MARGIN
        y1 = (self.rows - 1) * self.row_pitch() + self.w + FAR_BUS[1] + RING_MARGIN
        return (x0, y0, x1, y1)

    def layout(self):
        out = Layout()
        width = self.row_width()
        left, right = self.spine_centres(width)
        box = self.core_box(width)
        ring_li = (box[0] - TAP_WIDTH / 2, box[2] + TAP_WIDTH / 2)

        for row in range(self.rows):
            dy = row * self.row_pitch()
            cells, _ = self.row_layout(row, ring_li)
            out.add(cells, 0, dy)

            # buses from spine to spine, with their stacks
            top = self.top_gate(row)
            bottom = "lon" if top == "lop" else "lop"
            for net, (y0, y1) in ((top, (self.w + GATE_BUS[0], self.w + GATE_BUS[1])),
                                  (bottom, (-GATE_BUS[1], -GATE_BUS[0]))):
                out.rect("li", left[net], dy + y0, right[net], dy + y1)
                for x in (left[net], right[net]):
                    self.stack(out, x, dy + (y0 + y1) / 2)
            for net in ("cp", "cn", "vp", "vn"):
                y0, y1 = self.bus_y(net, row)
                out.rect("m2", left[net] - SPINE_WIDTH / 2, dy + y0, right[net] + SPINE_WIDTH / 2, dy + y1)
                for x in (left[net], right[net]):
                    out.rect("via2", x - 0.14, dy + (y0 + y1) / 2 - 0.14, x + 0.14, dy + (y0 + y1) / 2 + 0.14)

        # spines on metal3, ports on the left ones
        y0 = -FAR_BUS[1]
        y1 = (self.rows - 1) * self.row_pitch() + self.w + FAR_BUS[1]
        for net in SPINE_ORDER:
            for x in (left[net], right[net]):
                out.rect("m3", x - SPINE_WIDTH / 2, y0, x + SPINE_WIDTH / 2, y1)
            out.label(net, "m3", left[net] - SPINE_WIDTH / 2, y0, left[net] + SPINE_WIDTH / 2, y1)

        # rings
        inner = GuardRing(name="inner", inner=box, tap="p", width=TAP_WIDTH, net=self.body)
        out.add(inner.layout())
        if self.isolated:
            ox0, oy0, ox1, oy1 = inner.outer()
            g = PTAP_TO_NWELL
            well_inner = (ox0 - g, oy0 - g, ox1 + g, oy1 + g)
            well_outer = tuple(v + d * NWELL_RING for v, d in zip(well_inner, (-1, -1, 1, 1)))
            self.frame(out, "nwell", well_inner, well_outer)
            inset = NWELL_INSIDE_DNWELL
            out.rect("dnwell", well_inner[0] - inset, well_inner[1] - inset,
                     well_inner[2] + inset, well_inner[3] + inset)
            out.rect("pwell", *well_inner)
            margin = (NWELL_RING - TAP_WIDTH) / 2
            ntap = GuardRing(name="nwell", inner=tuple(v + d * margin for v, d in zip(well_inner, (-1, -1, 1, 1))),
                             tap="n", width=TAP_WIDTH, net="vdd", well=False)
            out.add(ntap.layout())
            outer_box = tuple(v + d * g for v, d in zip(well_outer, (-1, -1, 1, 1)))
            out.add(GuardRing(name="outer", inner=outer_box, tap="p", width=TAP_WIDTH, net="vss").layout())
        return out

    @staticmethod
    def frame(out, layer, inner, outer):
        x0, y0, x1, y1 = inner
        X0, Y0, X1, Y1 = outer
        for box in ((X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)):
            out.rect(layer, *box)

    @staticmethod
    def stack(out, x, y):
        """mcon, via1 and via2 from an li bus up to a metal3 spine."""
        out.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        out.rect("m1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        out.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        out.rect("m2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        out.rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
