# Bias reference schematic
from dataclasses import dataclass, field

from .opamp import OpAmp

PORTS = ["iopamp", "itune", "vdd", "vss"]

# Finger width of each type; the pfet mirrors take their ratios from whole fingers
FINGER = {"n": 10.0, "p": 2.0}

# Width ratio of the core pair
K = 4

# Devices as (name, type, drain, gate, source, body, total W, L). Every pfet has its n-well on its gate.
MOS = [
    # constant-gm core
    ("mn1", "n", "x", "x", "vss", "vss", 30, 1),
    ("mn2", "n", "p", "x", "r", "vss", 30 * K, 1),
    ("mp2", "p", "p", "p", "vdd", "p", 8, 2.2),
    ("mp1", "p", "x", "p", "vdd", "p", 8, 2.2),
    # start-up
    ("msu", "n", "vdd", "p", "x", "vss", 0.42, 4),
    # V_GS/R current and the flat bias
    ("mpv", "p", "v", "p", "vdd", "p", 44, 2.2),
    ("mnv", "n", "v", "v", "vss", "vss", 40, 1),
    ("mps", "p", "s", "p", "vdd", "p", 22, 2.2),
    ("mnvs", "n", "s", "v", "vss", "vss", 20, 1),
    ("mns", "n", "s", "s", "vss", "vss", 20, 1),
    ("mnq", "n", "q", "s", "vss", "vss", 20, 1),
    ("mpq", "p", "q", "q", "vdd", "q", 8, 2.2),
    ("mpo", "p", "iopamp", "q", "vdd", "q", 40, 2.2),
    # squarer
    ("mpa", "p", "a", "q", "vdd", "q", 8, 2.2),
    ("mna", "n", "a", "a", "vss", "vss", 20, 1),
    ("mpd", "p", "d", "p", "vdd", "p", 8, 2.2),
    ("mnd", "n", "d", "a", "t", "vss", 80, 1),
    ("mnt", "n", "t", "d", "vss", "vss", 20, 1),
    ("mpb", "p", "b", "p", "vdd", "p", 8, 2.2),
    ("mnb", "n", "b", "b", "vss", "vss", 20, 1),
    ("mno", "n", "o", "b", "t", "vss", 92, 1),
    ("mpw", "p", "o", "o", "vdd", "o", 8, 2.2),
    # tuning target
    ("mta", "p", "itune", "p", "vdd", "p", 16, 2.2),
    ("mtb", "p", "itune", "o", "vdd", "o", 4, 2.2),
]

# Resistors as (name, a, b, units of 10 kOhm)
RESISTORS = [
    ("rp", "r", "vss", 26),
    ("rv", "v", "vss", 82),
]


@dataclass
class Reference(OpAmp):
    """The constant-gm bias reference with its flat op-amp bias and the tuning loop's target."""
    name: str = "coemix_reference"
    mos: list = field(default_factory=lambda: list(MOS))
    resistors: list = field(default_factory=lambda: list(RESISTORS))
    capacitors: list = field(default_factory=list)

    def ports(self):
        return list(PORTS)

    def finger_width(self, kind):
        return FINGER[kind]

    def count(self, name):
        return len(self.fingers()[name])

    def ratio(self, output, master):
        """Current ratio of two devices of one mirror, from their finger counts."""
        return self.count(output) / self.count(master)
