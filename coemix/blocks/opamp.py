# Op-amp schematic
import math
from dataclasses import dataclass, field

from ..primitives.base import environment, need_name, need_number

# Kit devices and the project's resistor unit
DEVICES = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
MIN_L = {"n": 0.15, "p": 0.35}
MIN_W = 0.42
FINGER_W = 10.0
DIFFUSION = 0.29
UNIT = "res_xhigh_po_1p41"
UNIT_LENGTH = 6.735
MIM = "cap_mim_m3_1"
MIM_MIN = 2.0

PORTS = ["inp", "inn", "outp", "outn", "ibias", "vdd", "vss"]

# Devices as (name, type, drain, gate, source, body, total W, L)
MOS = [
    # bias from the ibias pin
    ("mb", "n", "ibias", "ibias", "vss", "vss", 20, 1),
    ("mbp", "n", "pb", "ibias", "vss", "vss", 20, 1),
    ("mb1", "p", "pb", "pb", "vdd", "vnw", 10, 1),
    # gate bias of the body-driven devices, from a replica with its body at vref
    ("mpr", "p", "qb", "qb", "vdd", "vref", 10, 0.5),
    ("mnr", "n", "qb", "ibias", "vss", "vss", 20, 1),
    # gate bias of the first stage from a replica whose two halves sit on the inputs' n-wells, so that the
    # first-stage current does not follow the inputs' common mode
    ("mpra", "p", "qd", "qd", "vdd", "inp", 5, 0.5),
    ("mprb", "p", "qd", "qd", "vdd", "inn", 5, 0.5),
    ("mnr2", "n", "qd", "ibias", "vss", "vss", 20, 1),
    # first stage, inputs on the n-wells
    ("mp1a", "p", "da", "qd", "vdd", "inn", 20, 0.5),
    ("mp1b", "p", "db", "qd", "vdd", "inp", 20, 0.5),
    ("mn1a", "n", "da", "nf", "vss", "vss", 40, 1),
    ("mn1b", "n", "db", "nf", "vss", "vss", 40, 1),
    # second stage
    ("mn2a", "n", "outn", "da", "vss", "vss", 120, 0.5),
    ("mn2b", "n", "outp", "db", "vss", "vss", 120, 0.5),
    ("mp2a", "p", "outn", "pb", "vdd", "vnw", 150, 1),
    ("mp2b", "p", "outp", "pb", "vdd", "vnw", 150, 1),
    # output common mode, sensed on the n-well of mfa
    ("mfa", "p", "nf", "qb", "vdd", "ocm", 8, 0.5),
    ("mnfd", "n", "nf", "nf", "vss", "vss", 20, 1),
    # input common mode: sense pair, reference and the loop node qs
    ("mca", "p", "z", "qb", "vdd", "inp", 10, 0.5),
    ("mcb", "p", "z", "qb", "vdd", "inn", 10, 0.5),
    ("mnz", "n", "z", "z", "vss", "vss", 20, 1),
    ("mnz2", "n", "qs", "z", "vss", "vss", 20, 1),
    ("mcr", "p", "zr", "qb", "vdd", "vref", 20, 0.5),
    ("mnzr", "n", "zr", "zr", "vss", "vss", 20, 1),
    ("mnzr2", "n", "y", "zr", "vss", "vss", 20, 1),
    ("mpy", "p", "y", "y", "vdd", "vnw", 100, 1),
    ("mpy2", "p", "qs", "y", "vdd", "vnw", 100, 1),
    # sources into the inputs, and sinks for where the sources cannot turn down
    ("msa", "p", "inp", "qs", "sa", "vnw", 200, 0.5),
    ("msb", "p", "inn", "qs", "sb", "vnw", 200, 0.5),
    ("mka", "n", "inp", "qs", "ka", "vss", 2, 1),
    ("mkb", "n", "inn", "qs", "kb", "vss", 2, 1),
    # n-well of the sources and mirrors, from a replica source with its gate at vlow
    ("msr", "p", "vnw", "vlow", "vdd", "vnw", 74, 0.5),
    ("mnsr", "n", "vnw", "ibias", "vss", "vss", 20, 1),
]

# Resistors as (name, a, b, units of 10 kOhm)
RESISTORS = [
    ("r1", "vdd", "vref", 22),
    ("r2", "vref", "vlow", 2),
    ("r3", "vlow", "vss", 16),
    ("roa", "outp", "ocm", 20),
    ("rob", "outn", "ocm", 20),
    ("rog", "ocm", "vss", 90),
    ("rca", "cza", "da", 20),
    ("rcb", "czb", "db", 20),
    ("rz", "qs", "qsz", 3),
    ("rsa", "vdd", "sa", 2),
    ("rsb", "vdd", "sb", 2),
    ("rka", "ka", "vss", 1),
    ("rkb", "kb", "vss", 1),
]

# MIM capacitors as (name, top, bottom, side in um)
CAPACITORS = [
    ("cca", "outn", "cza", 6),
    ("ccb", "outp", "czb", 6),
    ("coa", "outp", "ocm", 10),
    ("cob", "outn", "ocm", 10),
    ("ci", "qsz", "vss", 20),
]


@dataclass
class Finger:
    index: int
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float

    @property
    def area(self):
        return DIFFUSION * self.w

    @property
    def perimeter(self):
        return 2 * self.w + 2 * DIFFUSION


@dataclass
class OpAmp:
    """The body-driven two-stage op-amp with its input and output common-mode loops."""
    name: str = "coemix_opamp"
    mos: list = field(default_factory=lambda: list(MOS))
    resistors: list = field(default_factory=lambda: list(RESISTORS))
    capacitors: list = field(default_factory=lambda: list(CAPACITORS))
    template = "opamp.spice.j2"

    def ports(self):
        return list(PORTS)

    def check(self):
        need_name("OpAmp", "name", self.name)
        names = set()
        for entry in self.mos + self.resistors + self.capacitors:
            if entry[0] in names:
                raise ValueError(f"OpAmp element {entry[0]} appears twice")
            names.add(need_name("OpAmp", "element name", entry[0]))
        for name, kind, *nets, w, l in self.mos:
            if kind not in DEVICES:
                raise ValueError(f"OpAmp device {name} has type {kind!r}, not n or p")
            for net in nets:
                need_name("OpAmp", f"{name} net", net)
            need_number("OpAmp", f"{name} w", w, MIN_W)
            need_number("OpAmp", f"{name} l", l, MIN_L[kind])
        for name, a, b, units in self.resistors:
            need_name("OpAmp", f"{name} net", a)
            need_name("OpAmp", f"{name} net", b)
            if isinstance(units, bool) or not isinstance(units, int) or units < 1:
                raise ValueError(f"OpAmp resistor {name} needs a whole number of units, not {units!r}")
        for name, a, b, side in self.capacitors:
            need_name("OpAmp", f"{name} net", a)
            need_name("OpAmp", f"{name} net", b)
            need_number("OpAmp", f"{name} side", side, MIM_MIN)

    def finger_width(self, kind):
        """The widest finger of a device type."""
        return FINGER_W

    def fingers(self):
        """Every device split into equal fingers of at most its type's finger width."""
        out = {}
        for name, kind, drain, gate, source, body, w, l in self.mos:
            count = max(1, math.ceil(w / self.finger_width(kind) - 1e-9))
            width = round(w / count, 3)
            out[name] = [Finger(index, drain, gate, source, body, DEVICES[kind], width, l)
                         for index in range(count)]
        return out

    def netlist(self):
        self.check()
        return environment.get_template(self.template).render(
            name=self.name, ports=self.ports(), fingers=self.fingers(), resistors=self.resistors,
            capacitors=self.capacitors, unit=UNIT, unit_length=UNIT_LENGTH, mim=MIM)

    def supply_devices(self):
        """Names of the devices, for the benches' operating-point table."""
        return [entry[0] for entry in self.mos]
