# Signal path schematic
from dataclasses import dataclass

from ..primitives.base import environment, need_name, need_number
from .opamp import MIM, MIM_MIN

# C_F across each R_F, in um of MIM a side (117 fF)
CF_SIDE = 7.5

PORTS = ["rf_p", "rf_n", "lo_p", "lo_n", "out_p", "out_n", "vbody", "ibias", "vdd", "vss"]


@dataclass
class SignalPath:
    """The mixer core, R_F with C_F and the op-amp, with vbody and the op-amp's bias as ports."""
    name: str = "coemix_signal_path"
    cf_side: float = CF_SIDE
    core: str = "coemix_core"
    feedback: str = "coemix_res_rf"
    opamp: str = "coemix_opamp"
    template = "signal_path.spice.j2"

    def ports(self):
        return list(PORTS)

    def netlist(self):
        need_name("SignalPath", "name", self.name)
        for key in ("core", "feedback", "opamp"):
            need_name("SignalPath", key, getattr(self, key))
        need_number("SignalPath", "cf_side", self.cf_side, MIM_MIN)
        return environment.get_template(self.template).render(
            name=self.name, ports=self.ports(), core=self.core, feedback=self.feedback, opamp=self.opamp,
            mim=MIM, cf=self.cf_side)
