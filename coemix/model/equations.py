# Triode quad model
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np
from scipy.optimize import elementwise

from ..benches import quad_mix

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


class ModelError(RuntimeError):
    """A solve or an operating point the model cannot handle."""


@dataclass(frozen=True)
class Device:
    """Parameters of equation (1): beta in A/V^2, vt0 and phi0 in V, gamma in V^0.5, temperature in degrees C."""
    beta: float
    vt0: float
    gamma: float
    phi0: float
    temperature: float = 27.0

    @classmethod
    def from_record(cls, record):
        """Device from a mapping or record of beta, vt0, gamma, phi0 and temperature or temp_c."""
        values = dict(record) if isinstance(record, Mapping) else vars(record)
        temperature = values.get("temperature", values.get("temp_c", cls.temperature))
        return cls(beta=values["beta"], vt0=values["vt0"], gamma=values["gamma"], phi0=values["phi0"],
                   temperature=temperature)

    @property
    def phit(self):
        return BOLTZMANN * (self.temperature + ZERO_CELSIUS) / CHARGE

    def slope(self, vgb):
        """Slope factor m at a gate-body voltage."""
        root = np.asarray(vgb - self.vt0 + (self.gamma / 2 + np.sqrt(self.phi0)) ** 2, dtype=float)

        # stop at flat band, where m has a pole and the channel has gone
        if np.any(root <= (self.gamma / 2) ** 2):
            raise ModelError(f"gate-body voltage down to {np.min(vgb):.3f} V is at or below flat band")
        return 1 / (1 - self.gamma / (2 * np.sqrt(root)))

    def scale(self, vgb):
        """I_Z = 2 m phit^2 beta, with m at the given gate-body voltage."""
        return 2 * self.slope(vgb) * self.phit ** 2 * self.beta

    def current(self, gate, drain, source, body):
        """Drain-to-source current of equation (1), every terminal referred to the body."""
        vgb = np.asarray(gate, dtype=float) - body
        m = self.slope(vgb)
        width = 2 * m * self.phit
        forward = np.logaddexp(0, (vgb - self.vt0 - m * (source - body)) / width) ** 2
        reverse = np.logaddexp(0, (vgb - self.vt0 - m * (drain - body)) / width) ** 2
        return 2 * m * self.phit ** 2 * self.beta * (forward - reverse)


@dataclass(frozen=True)
class Bias:
    """Levels of the quad and its resistor network, in V and ohms."""
    rs: float
    rg: float
    vplus: float
    vminus: float
    vbody: float = 0.0
    rf_level: float = 0.25
    lo_level: float = 0.25
    rf_amplitude: float = quad_mix.RF
    lo_amplitude: float = quad_mix.LO


def node_residual(device, vc, vin, gate_plus, gate_minus, bias):
    """(V_i1 - V_C)/R_S - V_C/R_G + current the two devices on C deliver into it; zero at the solution."""
    into = (device.current(gate_plus, bias.vplus, vc, bias.vbody)
            + device.current(gate_minus, bias.vminus, vc, bias.vbody))
    return (vin - vc) / bias.rs - vc / bias.rg + into


def solve_node(device, vin, gate_plus, gate_minus, bias, bracket=None):
    """V_C of one common node, whose devices go to V+ (gate gate_plus) and V- (gate gate_minus).

    The residual falls with V_C. The default bracket runs from the lowest to the highest of ground,
    V_i1, V+ and V-: at its lower end every term of the residual is at least zero and at its upper
    end at most zero, so it always holds the root.
    """
    vin, gate_plus, gate_minus = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                      for value in (vin, gate_plus, gate_minus)))
    if bracket is None:
        low = np.minimum(np.minimum(vin, 0.0), min(bias.vplus, bias.vminus))
        high = np.maximum(np.maximum(vin, 0.0), max(bias.vplus, bias.vminus))
    else:
        low, high = (np.broadcast_to(np.asarray(end, dtype=float), vin.shape) for end in bracket)

    def residual(vc, vin, gate_plus, gate_minus):
        return node_residual(device, vc, vin, gate_plus, gate_minus, bias)

    # accept a root at either end, then demand a sign change everywhere else
    at_low = residual(low, vin, gate_plus, gate_minus)
    at_high = residual(high, vin, gate_plus, gate_minus)
    if np.any((at_low != 0) & (at_high != 0) & (np.sign(at_low) == np.sign(at_high))):
        raise ModelError(f"no sign change of the node residual over the bracket "
                         f"[{np.min(low):.4g}, {np.max(high):.4g}] V")
    open_ends = (at_low != 0) & (at_high != 0)
    result = np.where(at_low == 0, low, high)
    if np.any(open_ends):
        found = elementwise.find_root(residual, (low[open_ends], high[open_ends]),
                                      args=(vin[open_ends], gate_plus[open_ends], gate_minus[open_ends]),
                                      tolerances=dict(xatol=1e-12, xrtol=0, fatol=0, frtol=0))
        if not np.all(found.success):
            raise ModelError(f"node solve ended with status {np.min(found.status)}")
        result[open_ends] = found.x
    return result[()] if result.ndim == 0 else result


def quad(device, rf_p, rf_n, lo_p, lo_n, bias):
    """Node voltages and the output currents into V+ (M1, M3) and V- (M2, M4)."""
    # solve C+ with M1 (gate lo_p) and M2 (gate lo_n), C- with M3 (gate lo_n) and M4 (gate lo_p)
    vc_p = solve_node(device, rf_p, lo_p, lo_n, bias)
    vc_n = solve_node(device, rf_n, lo_n, lo_p, bias)

    # sum the drain currents, which flow out of V+ and V- as I_DS
    into_p = -(device.current(lo_p, bias.vplus, vc_p, bias.vbody)
               + device.current(lo_n, bias.vplus, vc_n, bias.vbody))
    into_n = -(device.current(lo_n, bias.vminus, vc_p, bias.vbody)
               + device.current(lo_p, bias.vminus, vc_n, bias.vbody))
    return vc_p, vc_n, into_p, into_n


def window():
    """Sample times of the bench's last LO period, both ends included."""
    time = np.arange(round(quad_mix.STOP / quad_mix.STEP) + 1) * quad_mix.STEP
    return time[time >= quad_mix.STOP - 1 / quad_mix.F_LO - quad_mix.STEP * 1e-3]


@dataclass(frozen=True)
class Mix:
    m1: float
    rejection_db: float
    peak: float
    scale: float

    @property
    def normalised(self):
        """Peak differential output current over I_Z."""
        return self.peak / self.scale


def mix(device, bias):
    """Mix the bench's tones through the quad and reduce i+ - i- as the quad bench does.

    I_Z takes m at the LO common mode, V_GB = lo_level - vbody.
    """
    time = window()
    rf = bias.rf_amplitude * np.sin(2 * np.pi * quad_mix.F_RF * time)
    lo = bias.lo_amplitude * np.sin(2 * np.pi * quad_mix.F_LO * time)
    _, _, into_p, into_n = quad(device, bias.rf_level + rf, bias.rf_level - rf,
                                bias.lo_level + lo, bias.lo_level - lo, bias)
    m1, rejection, _ = quad_mix.reduce(time, into_p, into_n)

    # rescale M1 from the bench's own R_S and rf amplitude
    m1 *= bias.rs / quad_mix.RS * quad_mix.RF / bias.rf_amplitude
    peak = np.max(np.abs(into_p - into_n))
    return Mix(m1, rejection, peak, device.scale(bias.lo_level - bias.vbody))


# Section 4 of A Very Low Voltage Mixer for Baseband Wireless Sensor Applications gives beta, VT0
# (approximately) and I_Z = 45.6 uA, but not gamma or phi0. phi0 = 0.8 V is a usual value for a 0.18 um
# process, and gamma = 0.603 then gives the slope factor m = I_Z / (2 phit^2 beta) = 1.363 that I_Z
# implies at the LO common mode (V_GB = 0.25 V, body at ground, 27 C).
PAPER_DEVICE = Device(beta=25e-3, vt0=0.4, gamma=0.603, phi0=0.8, temperature=27.0)
PAPER_RF = 0.2
PAPER_FEEDBACK = 55e3


def paper_bias(device, r, alpha):
    """Section 4 levels at r = R_S beta phit and alpha = R_G / R_S."""
    rs = r / (device.beta * device.phit)
    return Bias(rs=rs, rg=alpha * rs, vplus=0.4, vminus=0.4, vbody=0.0, rf_level=0.25, lo_level=0.25,
                rf_amplitude=PAPER_RF / 2, lo_amplitude=0.2)


def surface(device, ratios, alphas, progress=None):
    """Rows of r, alpha, R_S, R_G, peak over I_Z, M1 and rejection under the section 4 conditions."""
    rows = []
    for r in ratios:
        for alpha in alphas:
            bias = paper_bias(device, r, alpha)
            result = mix(device, bias)
            rows.append(dict(r=float(r), alpha=float(alpha), rs=bias.rs, rg=bias.rg,
                             normalised=result.normalised, m1=result.m1, rejection_db=result.rejection_db))
        if progress:
            progress(r)
    return rows
