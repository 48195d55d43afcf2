# Op-amp benches
import argparse
import math
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from ..blocks.opamp import DEVICES, UNIT, UNIT_LENGTH, OpAmp
from ..blocks.signal_path import CF_SIDE
from ..primitives.base import environment

CELL = "coemix_opamp"
BUILD = Path("build")
CASES = Path(__file__).resolve().parent.parent.parent / "tests" / "cases"
WAVEFORM = CASES / "quad_cm_waveform.csv"
CORE_PARTS = ("coemix_quad", "coemix_res_rs_rg", "coemix_core")
TIMEOUT = 900
BOLTZMANN = 8.617333e-5
UNIT_OHMS = 1e4

# Planned reference current: 0.3 V across 30 units, about 1 uA at tt
BIAS_UNITS = 30
BIAS_VOLTS = 0.3

# Loads of the block: mean quad current, LO half swing
QUAD_MEAN = 2.7e-6
LO = 0.2

# Targets
PHASE_MARGIN = 60.0
PEAKING_DB = 3.0
BANDWIDTH_HZ = 2.5e6
CM_MARGIN = 45.0
PRODUCTS_DB = 40.0
OFFSET_MV = 5.0
SUPPLY_UA = 70.0

# Two tones around the wanted lines, and the third-order products that land on the products row
F1, F2 = 1.95e6, 2.05e6
F3_LOW, F3_HIGH = 1.85e6, 2.15e6
TONE_OUT = 0.09
TWO_TONE_STEP, TWO_TONE_SETTLE, TWO_TONE_WINDOW = 5e-9, 10e-6, 20e-6

CM_STEP, CM_STOP, CM_WINDOW = 20e-9, 60e-6, 20e-6

SAMPLES = 40


class BenchError(RuntimeError):
    """A run that gave no trustworthy figures."""


@dataclass(frozen=True)
class Point:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"
    vbody: float = 0.3

    @property
    def four_phi(self):
        return 4 * BOLTZMANN * (273.15 + self.temp)

    def label(self):
        return f"{self.name} ({self.process}, {self.temp:g} C, {self.vdd:g} V, res {self.res})"


# The specification's corners, then the crossings of the headroom budget; vbody from the study's tuned sweep
POINTS = {point.name: point for point in [
    Point("tt", "tt", 27, 0.6, vbody=0.30),
    Point("ss", "ss", 27, 0.6, "high", "high", vbody=0.35),
    Point("ff", "ff", 27, 0.6, "low", "low", vbody=0.25),
    Point("sf", "sf", 27, 0.6, vbody=0.20),
    Point("fs", "fs", 27, 0.6, vbody=0.40),
    Point("ss_cold_low", "ss", 0, 0.57, vbody=0.45),
    Point("sf_cold_low", "sf", 0, 0.57, vbody=0.30),
    Point("fs_cold_low", "fs", 0, 0.57, "low", "low", vbody=0.50),
    Point("ff_hot_high", "ff", 85, 0.63, "low", "low", vbody=0.0),
    Point("fs_hot_high", "fs", 85, 0.63, vbody=0.15),
    Point("ff_hot_low", "ff", 85, 0.57, "low", "low", vbody=0.10),
]}


# Kit

def header(point, library=None, seed=None):
    """Model cards of one corner, with mismatch when a seed is given, composed from the kit's pieces."""
    folder = spice.kit_folder(raises=BenchError)
    if not (folder / "continuous" / f"parameters_fet_{point.process}.spice").is_file():
        raise BenchError(f"the kit has no process corner {point.process!r} in {folder}")
    rescap = {"nom": "typical", "low": "low", "high": "high"}
    if point.res not in rescap or point.cap not in rescap or (point.res == "nom") != (point.cap == "nom"):
        raise BenchError(f"no resistor and capacitor corner {point.res!r}/{point.cap!r}: both nom, or both low or high")
    mix = f"res_{rescap[point.res]}__cap_{rescap[point.cap]}"
    lines = [
        f".param MC_MM_SWITCH={1 if seed is not None else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {folder}/continuous/parameters_fet_{point.process}.spice",
        f".include {folder}/continuous/parameters_res_{point.res}.spice",
        f".include {folder}/continuous/parameters_cap_{point.cap}.spice",
    ]
    for part in ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {folder}/continuous/{part}.spice")
    lines += [f".include {folder}/corners/{point.process}.spice",
              f".include {folder}/corners/{point.process}/specialized_cells.spice",
              f".include {folder}/rescap/{mix}.spice",
              f".include {folder}/rescap/{mix}__lin.spice"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise BenchError(f"the kit has no file {line.split()[1]}")
    return "\n".join(lines)


def built(name, build=BUILD):
    from .core_mix import built_netlist
    from .quad_mix import BenchError as CoreError
    try:
        return built_netlist(name, build).resolve()
    except CoreError as error:
        raise BenchError(str(error)) from None


# Decks

def write_opamp(folder, opamp=None):
    path = folder / f"{CELL}.spice"
    path.write_text((opamp or OpAmp()).netlist())
    return path.resolve()


def broken(netlist, name, device, net, exposed):
    """A copy of the op-amp netlist whose device `device` sees brk_in in place of `net`, with both nets as ports."""
    lines = []
    found = 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] == f".subckt":
            line = f".subckt {name} " + " ".join(words[2:]) + f" {exposed} brk_in"
        elif words and words[0] == ".ends":
            line = f".ends {name}"
        elif words and words[0].startswith(f"X{device}_"):
            if net not in words[1:5]:
                raise BenchError(f"{words[0]} has no net {net}")
            words[1:5] = ["brk_in" if word == net else word for word in words[1:5]]
            line = " ".join(words)
            found += 1
        lines.append(line)
    if not found:
        raise BenchError(f"the op-amp netlist has no device {device}")
    return "\n".join(lines) + "\n"


def common(point, folder, seed=None, opamp=None):
    return dict(header=header(point, seed=seed), temp=f"{point.temp:g}", vdd=f"{point.vdd:g}",
                vcm=point.vdd / 2, lo=LO, vbody=point.vbody, cell=CELL, unit=UNIT, unit_length=UNIT_LENGTH,
                bias_units=BIAS_UNITS, bias_volts=BIAS_VOLTS, cf=CF_SIDE, iq=f"{QUAD_MEAN:g}",
                opamp=write_opamp(folder, opamp), rf=built("coemix_res_rf"), dump="")


def render(folder, template, values):
    deck = folder / template.replace(".j2", "")
    deck.write_text(environment.get_template(template).render(**values))
    return deck.name


def run_deck(folder, deck, output=None, timeout=TIMEOUT, ngspice="ngspice"):
    """Run one deck and return its log text, or the path of its output file when one is named."""
    target = output or spice.LOG
    path = spice.run(folder, deck, target, timeout, ngspice=ngspice, raises=BenchError)
    if output:
        return path
    return path.read_text()


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def values(log, names):
    """The first value that ngspice printed for each name as 'name = number' on one line."""
    found = {}
    for name in names:
        matches = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*({NUMBER})(?=[ \t]|$)", log,
                             re.MULTILINE | re.IGNORECASE)
        if not matches:
            raise BenchError(f"ngspice printed no value for {name}")
        value = float(matches[0])
        if not math.isfinite(value):
            raise BenchError(f"ngspice printed {name} = {value}")
        found[name] = value
    return found


# Operating point

NODES = ("vref", "vlow", "vnw", "qb", "qs", "da", "db", "nf", "ocm", "pb", "sa", "sb")


def device_rows(opamp=None):
    opamp = opamp or OpAmp()
    rows = []
    for name, kind, drain, gate, source, body, w, l in opamp.mos:
        fingers = len(opamp.fingers()[name])
        rows.append(dict(name=name, kind=kind, model=DEVICES[kind], fingers=fingers, diode=drain == gate,
                         w=w, l=l))
    return rows


def region(vgs, vth):
    """Weak, moderate or strong inversion by the overdrive."""
    overdrive = abs(vgs) - abs(vth)
    if overdrive < -0.05:
        return "weak"
    if overdrive > 0.1:
        return "strong"
    return "moderate"


def reduce_op(point, log, devices):
    probe = lambda d, key: f"@m.xoa.x{d['name']}_0.msky130_fd_pr__{d['model']}[{key}]"
    names = ["v(vp)", "v(vn)", "v(outp)", "v(outn)", "i(vsupply)"] + [f"v(xoa.{node})" for node in NODES]
    names += [probe(d, key) for d in devices for key in ("id", "vds", "vgs", "vth")]
    found = values(log, names)
    table = []
    for d in devices:
        vds = found[probe(d, "vds")]
        vgs = found[probe(d, "vgs")]
        table.append(dict(name=d["name"], current=abs(found[probe(d, "id")]) * d["fingers"], vds=vds, vgs=vgs,
                          vth=found[probe(d, "vth")], region=region(vgs, found[probe(d, "vth")]),
                          diode=d["diode"], short=abs(vds) < point.four_phi))
    supply = -found["i(vsupply)"]
    summary = dict(vp=found["v(vp)"], vn=found["v(vn)"], outp=found["v(outp)"], outn=found["v(outn)"],
                   vref=found["v(xoa.vref)"], vnw=found["v(xoa.vnw)"], qs=found["v(xoa.qs)"],
                   supply_ua=supply * 1e6, opamp_ua=(supply - 2 * QUAD_MEAN) * 1e6)
    return summary, table


def op_point(point, runs, opamp=None):
    folder = Path(tempfile.mkdtemp(prefix=f"op_{point.name}_", dir=runs))
    devices = device_rows(opamp)
    deck = render(folder, "opamp_op.sp.j2", dict(common(point, folder, opamp=opamp), nodes=NODES, devices=devices))
    return reduce_op(point, run_deck(folder, deck), devices)


def print_op(results):
    print("point,vp,vn,outp,outn,vref,vnw,qs,supply_ua,opamp_ua,lowest_vds_margin_mv,devices_under_4phit")
    for point, (summary, table) in results:
        under = [row for row in table if row["short"]]
        margin = min(abs(row["vds"]) - point.four_phi for row in table)
        print(f"{point.name},{summary['vp']:.3f},{summary['vn']:.3f},{summary['outp']:.3f},{summary['outn']:.3f},"
              f"{summary['vref']:.3f},{summary['vnw']:.3f},{summary['qs']:.3f},{summary['supply_ua']:.1f},"
              f"{summary['opamp_ua']:.1f},{margin * 1e3:.0f},{' '.join(r['name'] for r in under) or 'none'}")
    print()
    print("point,device,id_ua,vds,vgs,vth,region,diode,under_4phit")
    for point, (summary, table) in results:
        for row in table:
            print(f"{point.name},{row['name']},{row['current'] * 1e6:.3f},{row['vds']:.3f},{row['vgs']:.3f},"
                  f"{row['vth']:.3f},{row['region']},{'yes' if row['diode'] else 'no'},"
                  f"{'yes' if row['short'] else 'no'}")


# R_F loop

LOOP_NAMES = ("t0_db", "fu_hz", "phase_deg", "z0_db", "zpk_db", "bw_hz")


def loop_gain(point, runs):
    folder = Path(tempfile.mkdtemp(prefix=f"loop_{point.name}_", dir=runs))
    deck = render(folder, "opamp_loop.sp.j2",
                  dict(common(point, folder), core=[built(name) for name in CORE_PARTS],
                       vref=f"{0.45 * point.vdd:.4g}"))
    found = values(run_deck(folder, deck), LOOP_NAMES)
    return reduce_loop(found)


def reduce_loop(found):
    margin = 180.0 + found["phase_deg"]
    if margin > 180:
        margin -= 360
    peaking = found["zpk_db"] - found["z0_db"]
    meets = margin >= PHASE_MARGIN or (peaking <= PEAKING_DB and found["bw_hz"] >= BANDWIDTH_HZ)
    return dict(t0_db=found["t0_db"], fu_mhz=found["fu_hz"] / 1e6, margin_deg=margin, peaking_db=peaking,
                bw_mhz=found["bw_hz"] / 1e6, meets=meets)


def print_loop(results):
    print("point,loop_gain_db,unity_mhz,phase_margin_deg,peaking_db,bandwidth_mhz,target")
    for point, r in results:
        print(f"{point.name},{r['t0_db']:.1f},{r['fu_mhz']:.2f},{r['margin_deg']:.1f},{r['peaking_db']:.2f},"
              f"{r['bw_mhz']:.2f},{'met' if r['meets'] else 'missed'}")


# Common-mode loops

CM_LOOPS = (
    dict(name="cmin", about="input common-mode loop at the gate of mnz2", device="mnz2", net="z"),
    dict(name="cmout", about="output common-mode loop at the n-well of mfa", device="mfa", net="ocm"),
)


def cm_loops(point, runs):
    folder = Path(tempfile.mkdtemp(prefix=f"cm_{point.name}_", dir=runs))
    values_ = common(point, folder)
    netlist = OpAmp().netlist()
    loops = []
    with open(folder / "broken.spice", "w") as out:
        for loop in CM_LOOPS:
            cell = f"{CELL}_{loop['name']}"
            out.write(broken(netlist, cell, loop["device"], loop["net"], loop["net"]))
            loops.append(dict(loop, cell=cell))
    values_["opamp"] = (folder / "broken.spice").resolve()
    deck = render(folder, "opamp_cm.sp.j2", dict(values_, core=[built(name) for name in CORE_PARTS], loops=loops))
    names = [f"{loop['name']}_{key}" for loop in CM_LOOPS for key in ("t0_db", "fu_hz", "phase_deg")]
    found = values(run_deck(folder, deck), names)
    out = {}
    for loop in CM_LOOPS:
        margin = 180.0 + found[f"{loop['name']}_phase_deg"]
        if margin > 180:
            margin -= 360
        out[loop["name"]] = dict(t0_db=found[f"{loop['name']}_t0_db"], fu_mhz=found[f"{loop['name']}_fu_hz"] / 1e6,
                                 margin_deg=margin, meets=margin >= CM_MARGIN)
    return out


def print_cm(results):
    print("point,loop,loop_gain_db,unity_mhz,phase_margin_deg,target")
    for point, r in results:
        for name, loop in r.items():
            print(f"{point.name},{name},{loop['t0_db']:.1f},{loop['fu_mhz']:.3f},{loop['margin_deg']:.1f},"
                  f"{'met' if loop['meets'] else 'missed'}")


# Common-mode load

def read_waveform(path=WAVEFORM):
    """Time, the two virtual-ground currents and the two C-node voltages of one period."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform {path} (python3 -m coemix.benches.opamp waveform)")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != ["time_s", "current_p_a", "current_n_a", "node_p_v", "node_n_v"]:
        raise BenchError(f"{path} does not start with the waveform header")
    try:
        data = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a line that is not five numbers") from None
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} does not hold rows of five finite numbers")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] != 0:
        raise BenchError(f"{path} time does not start at 0 and rise")
    return data


def pwl(time, value, stop):
    """Points of a waveform of one period, repeated up to stop."""
    period = time[-1]
    repeats = math.ceil(stop / period)
    points = [(0.0, value[0])]
    for repeat in range(repeats):
        points += [(repeat * period + t, v) for t, v in zip(time[1:], value[1:])]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


CM_NAMES = ("vp_max", "vp_min", "vn_max", "vn_min", "vref_avg", "head_p", "head_n", "source_p", "source_n",
            "out_max", "out_min", "idd_avg")


def cm_load(point, runs):
    folder = Path(tempfile.mkdtemp(prefix=f"cmload_{point.name}_", dir=runs))
    data = read_waveform()
    time = data[:, 0]
    deck = render(folder, "opamp_cmload.sp.j2", dict(
        common(point, folder), current_p=pwl(time, data[:, 1], CM_STOP), current_n=pwl(time, data[:, 2], CM_STOP),
        node_p=pwl(time, data[:, 3], CM_STOP), node_n=pwl(time, data[:, 4], CM_STOP), step=f"{CM_STEP:g}",
        stop=f"{CM_STOP:g}",
        start=f"{CM_STOP - CM_WINDOW:g}"))
    return reduce_cm(point, values(run_deck(folder, deck), CM_NAMES))


def reduce_cm(point, found):
    dip = found["vref_avg"] - min(found["vp_min"], found["vn_min"])
    rise = max(found["vp_max"], found["vn_max"]) - found["vref_avg"]
    head = min(found["head_p"], found["head_n"])
    source = min(found["source_p"], found["source_n"])
    return dict(vref=found["vref_avg"], dip_mv=dip * 1e3, rise_mv=rise * 1e3, head_mv=head * 1e3,
                source_mv=source * 1e3, four_phi_mv=point.four_phi * 1e3,
                meets=head >= point.four_phi and source >= point.four_phi,
                supply_ua=-found["idd_avg"] * 1e6)


def print_cm_load(results):
    print("point,vref,largest_dip_mv,largest_rise_mv,lowest_vpm_minus_vc_mv,lowest_source_vds_mv,four_phit_mv,"
          "supply_ua,target")
    for point, r in results:
        print(f"{point.name},{r['vref']:.3f},{r['dip_mv']:.0f},{r['rise_mv']:.0f},{r['head_mv']:.0f},"
              f"{r['source_mv']:.0f},{r['four_phi_mv']:.0f},{r['supply_ua']:.1f},{'met' if r['meets'] else 'missed'}")


# Two tones

def tone_current(scale=1.0):
    """Tone current into each virtual ground for TONE_OUT on each line of out_p - out_n through 30 units."""
    return scale * TONE_OUT / (2 * 30 * 1e4)


def line_amplitudes(signal, step, frequencies):
    """Amplitude of each frequency in a window of whole periods, sampled at step."""
    signal = np.asarray(signal, dtype=float)
    count = len(signal)
    window = count * step
    out = []
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6:
            raise BenchError(f"{frequency:g} Hz does not fit the {window:g} s window in whole periods")
        phase = 2 * np.pi * frequency * step * np.arange(count)
        out.append(2 * abs(np.sum(signal * np.exp(-1j * phase))) / count)
    return out


def reduce_two_tone(signal, step):
    tone_1, tone_2, low, high = line_amplitudes(signal, step, (F1, F2, F3_LOW, F3_HIGH))
    products = 20 * math.log10(min(tone_1, tone_2) / max(low, high, 1e-30))
    return dict(tone_mv=(tone_1 + tone_2) / 2 * 1e3, low_uv=low * 1e6, high_uv=high * 1e6, products_db=products)


def two_tone(point, runs, scale=1.0, waveform=False):
    folder = Path(tempfile.mkdtemp(prefix=f"twotone_{point.name}_", dir=runs))
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    currents = dict(current_p="", current_n="")
    if waveform:
        data = read_waveform()
        currents = dict(current_p=pwl(data[:, 0], data[:, 1], stop), current_n=pwl(data[:, 0], data[:, 2], stop))
    deck = render(folder, "opamp_twotone.sp.j2", dict(
        common(point, folder), **currents, tone=f"{tone_current(scale):.6g}", f1=f"{F1:g}", f2=f"{F2:g}",
        step=f"{TWO_TONE_STEP:g}", stop=f"{stop:g}", output="twotone.txt"))
    path = run_deck(folder, deck, output="twotone.txt")
    data = spice.read_table(path, 2, raises=BenchError)
    keep = data[:, 0] >= TWO_TONE_SETTLE - TWO_TONE_STEP / 2
    signal = data[keep, 1][:round(TWO_TONE_WINDOW / TWO_TONE_STEP)]
    if len(signal) != round(TWO_TONE_WINDOW / TWO_TONE_STEP):
        raise BenchError(f"{path} is short of the {TWO_TONE_WINDOW:g} s window")
    result = reduce_two_tone(signal, TWO_TONE_STEP)
    result["meets"] = result["products_db"] >= PRODUCTS_DB
    return result


def print_two_tone(results):
    print("point,tone_mv,product_1p85_uv,product_2p15_uv,products_db,target")
    for point, r in results:
        print(f"{point.name},{r['tone_mv']:.1f},{r['low_uv']:.1f},{r['high_uv']:.1f},{r['products_db']:.1f},"
              f"{'met' if r['meets'] else 'missed'}")


# Offset

def source_fingers(opamp=None):
    opamp = opamp or OpAmp()
    out = []
    for name in ("msa", "msb", "mka", "mkb"):
        for finger in opamp.fingers()[name]:
            out.append(dict(name=name, finger=finger.index, model=finger.model))
    return out


def offset_sample(point, runs, seed, opamp=None):
    folder = Path(tempfile.mkdtemp(prefix=f"offset_{point.name}_{seed}_", dir=runs))
    fingers = source_fingers(opamp)
    deck = render(folder, "opamp_offset.sp.j2", dict(common(point, folder, seed=seed, opamp=opamp), sources=fingers))
    probes = [f"@m.xoa.x{f['name']}_{f['finger']}.msky130_fd_pr__{f['model']}[id]" for f in fingers]
    found = values(run_deck(folder, deck), ["v(outp)", "v(outn)", "v(vp)", "v(vn)"] + probes)
    currents = {}
    for f, probe in zip(fingers, probes):
        currents[f["name"]] = currents.get(f["name"], 0.0) + abs(found[probe])
    return reduce_offset(found, currents)


def reduce_offset(found, currents):
    """Output offset, and the part that the sources' current difference makes through R_F."""
    into_p = currents["msa"] - currents["mka"]
    into_n = currents["msb"] - currents["mkb"]

    # R_F of this sample from its own drop and current: outn to vp carries the quad current less the sources'
    feedback = (found["v(outn)"] - found["v(vp)"]) / (QUAD_MEAN - into_p)
    return dict(offset_mv=(found["v(outp)"] - found["v(outn)"]) * 1e3,
                sources_mv=(into_p - into_n) * feedback * 1e3, feedback_kohm=feedback / 1e3)


def statistics(samples, key):
    values_ = np.array([sample[key] for sample in samples])
    if len(values_) < 2:
        raise BenchError("a spread needs at least two samples")
    return float(values_.mean()), float(values_.std(ddof=1))


def print_offset(point, samples):
    print("sample,offset_mv,sources_mv,feedback_kohm")
    for index, sample in enumerate(samples, 1):
        print(f"{index},{sample['offset_mv']:.2f},{sample['sources_mv']:.2f},{sample['feedback_kohm']:.1f}")
    mean, sigma = statistics(samples, "offset_mv")
    source_mean, source_sigma = statistics(samples, "sources_mv")
    print()
    print("point,samples,offset_mean_mv,offset_sigma_mv,sources_mean_mv,sources_sigma_mv,target_sigma_mv,target")
    met = sigma <= OFFSET_MV and source_sigma <= OFFSET_MV
    print(f"{point.name},{len(samples)},{mean:.2f},{sigma:.2f},{source_mean:.2f},{source_sigma:.2f},{OFFSET_MV:g},"
          f"{'met' if met else 'missed'}")
    return met


# Cross-checks at tt

def check_loop(point, runs):
    """Closed-loop bandwidth predicted from the broken loop's T and the measured R_F and C_F, against the closed-loop run."""
    folder = Path(tempfile.mkdtemp(prefix=f"check_loop_{point.name}_", dir=runs))
    values_ = dict(common(point, folder), core=[built(name) for name in CORE_PARTS], vref=f"{0.45 * point.vdd:.4g}",
                   dump="loop.txt")
    deck = render(folder, "opamp_loop.sp.j2", values_)
    log = run_deck(folder, deck)
    found = values(log, LOOP_NAMES + ("i(vrma)",))
    data = spice.read_table(folder / "loop.txt", 9, raises=BenchError)
    frequency = data[:, 0]
    loop = data[:, 1] + 1j * data[:, 3]
    capacitance = float(np.median(data[:, 7]))
    resistance = 0.03 / abs(found["i(vrma)"])
    feedback = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    predicted = np.abs(feedback * loop / (1 + loop))
    return dict(measured_mhz=found["bw_hz"] / 1e6, predicted_mhz=bandwidth(frequency, predicted) / 1e6,
                rf_kohm=resistance / 1e3, cf_ff=capacitance * 1e15)


def bandwidth(frequency, magnitude):
    """The first frequency where magnitude falls 3 dB under its value at the lowest frequency."""
    level = magnitude[0] / 10 ** (3 / 20)
    below = np.nonzero(magnitude < level)[0]
    if not len(below) or below[0] == 0:
        raise BenchError("the response never falls 3 dB inside the sweep")
    k = below[0]
    fraction = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def planted_source(delta=0.01):
    """The op-amp with msa made wider by delta, as a copy of the design's device list."""
    mos = [(name, kind, d, g, s, b, w * (1 + delta) if name == "msa" else w, l)
           for name, kind, d, g, s, b, w, l in OpAmp().mos]
    return OpAmp(mos=mos)


def check_offset(point, runs, delta=0.01):
    """Output shift from msa made 1 % wider, against the hand value through its degeneration and R_F."""
    plain = offset_sample(point, runs, None)
    planted = offset_sample(point, runs, None, planted_source(delta))
    summary, table = op_point(point, runs)
    source = next(row for row in table if row["name"] == "msa")
    transconductance = source["current"] / (1.4 * BOLTZMANN * (273.15 + point.temp))
    degeneration = 2 * UNIT_OHMS
    hand = source["current"] * delta / (1 + transconductance * degeneration) * plain["feedback_kohm"] * 1e3
    return dict(output_mv=planted["offset_mv"] - plain["offset_mv"],
                sources_mv=planted["sources_mv"] - plain["sources_mv"], hand_mv=hand * 1e3)


def check_two_tone(point, runs):
    full = two_tone(point, runs, 1.0)
    half = two_tone(point, runs, 0.5)
    return dict(full_db=full["products_db"], half_db=half["products_db"],
                slope_db=half["products_db"] - full["products_db"])


def check_supply(point, runs):
    """Mean supply current under the quad's waveform against the quiescent current plus the waveform's mean."""
    summary, table = op_point(point, runs)
    data = read_waveform()
    mean = (np.trapezoid(data[:, 1], data[:, 0]) + np.trapezoid(data[:, 2], data[:, 0])) / data[-1, 0]
    load = cm_load(point, runs)
    return dict(measured_ua=load["supply_ua"], hand_ua=summary["opamp_ua"] + mean * 1e6)


def run_checks(point, runs):
    results = []
    loop = check_loop(point, runs)
    results.append(("loop bandwidth (MHz), predicted from T and R_F C_F", loop["measured_mhz"], loop["predicted_mhz"],
                    0.2))
    offset = check_offset(point, runs)
    results.append(("output shift from msa 1 % wider (mV), against the hand value", offset["output_mv"],
                    offset["hand_mv"], 0.3))
    results.append(("sources' share of that shift (mV), against the output shift", offset["sources_mv"],
                    offset["output_mv"], 0.2))
    tones = check_two_tone(point, runs)
    results.append(("products fall against the tones for half the tones (dB), against 12.04 dB of a third-order product",
                    tones["slope_db"], 40 * math.log10(2), 0.25))
    supply = check_supply(point, runs)
    results.append(("supply current under the waveform (uA), against quiescent plus mean load", supply["measured_ua"],
                    supply["hand_ua"], 0.05))
    print("check,measured,reference,tolerance,result")
    failed = 0
    for name, measured, reference, tolerance in results:
        good = abs(measured - reference) <= tolerance * abs(reference)
        failed += not good
        print(f"{name},{measured:.3f},{reference:.3f},{tolerance:.0%},{'agrees' if good else 'DIFFERS'}")
    print(f"R_F {loop['rf_kohm']:.1f} kOhm and C_F {loop['cf_ff']:.1f} fF as measured")
    return failed


# Waveform of the quad

def make_waveform(runs, out=WAVEFORM):
    """Take one LO period of the core bench's virtual-ground currents and C nodes at tt into a case file."""
    from .core_mix import schematic_netlists
    from .quad_mix import F_LO
    point = POINTS["tt"]
    folder = Path(tempfile.mkdtemp(prefix="waveform_", dir=runs))
    includes = "\n".join(f".include {path.resolve()}" for path in schematic_netlists())
    vv = 0.45 * point.vdd
    period = 1 / F_LO
    step = 50e-9
    deck = f"""* quad common-mode waveform
{header(point)}
.temp {point.temp:g}
{includes}
vsupply vdd 0 {point.vdd}
vground vss 0 0
vbody vbody 0 {point.vbody}
vrfp rf_p 0 {point.vdd / 2}
vrfn rf_n 0 {point.vdd / 2}
vlop lo_p 0 sin({point.vdd / 2} {LO} {F_LO:g})
vlon lo_n 0 sin({point.vdd / 2} -{LO} {F_LO:g})
vvp vp 0 {vv}
vvn vn 0 {vv}
xcore rf_p rf_n vp vn lo_p lo_n vbody vdd vss coemix_core
.control
set num_threads=1
tran {step:g} {2 * period:g} 0 {step:g}
linearize
let ip = -i(vvp)
let in = -i(vvn)
wrdata waveform.txt ip in v(xcore.cp) v(xcore.cn)
.endc
.end
"""
    (folder / "waveform.sp").write_text(deck)
    path = run_deck(folder, "waveform.sp", output="waveform.txt")
    data = spice.read_table(path, 8, raises=BenchError)
    time = data[:, 0]
    keep = time >= period - step / 2
    rows = data[keep]
    rows = rows[: round(period / step) + 1]
    lines = ["# generated by python3 -m coemix.benches.opamp waveform: one LO period of the core bench at tt, "
             f"27 C, 0.6 V, vbody {point.vbody} V, virtual grounds held at {vv:.3f} V",
             "time_s,current_p_a,current_n_a,node_p_v,node_n_v"]
    for row in rows:
        lines.append(f"{row[0] - rows[0, 0]:.6g},{row[1]:.6g},{row[3]:.6g},{row[5]:.6g},{row[7]:.6g}")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {out}: {len(rows)} rows, current {rows[:, 1].min() * 1e6:.2f} to {rows[:, 1].max() * 1e6:.2f} uA",
          flush=True)


# Sized variants, for trials of the offset

def scaled(sizes, opamp=None):
    """A copy of the op-amp whose named devices have W and L multiplied, each size written NAMES=W,L."""
    opamp = opamp or OpAmp()
    names = {row[0] for row in opamp.mos}
    factors = {}
    for text in sizes:
        match = re.fullmatch(rf"([a-z0-9_]+(?:,[a-z0-9_]+)*)=({NUMBER}),({NUMBER})", text)
        if not match:
            raise BenchError(f"cannot read the size {text!r}; write NAMES=W,L, for example mp1a,mp1b=2,2")
        width, length = float(match.group(2)), float(match.group(3))
        if not (math.isfinite(width) and math.isfinite(length) and width > 0 and length > 0):
            raise BenchError(f"the size {text!r} needs positive factors")
        for name in match.group(1).split(","):
            if name not in names:
                raise BenchError(f"the op-amp has no device {name!r}")
            if name in factors:
                raise BenchError(f"the device {name!r} is scaled twice")
            factors[name] = (width, length)
    mos = [(name, kind, d, g, s, b, w * factors.get(name, (1, 1))[0], l * factors.get(name, (1, 1))[1])
           for name, kind, d, g, s, b, w, l in opamp.mos]
    return OpAmp(mos=mos)


# Command line

BENCHES = {
    "op": (op_point, print_op),
    "loop": (loop_gain, print_loop),
    "cm": (cm_loops, print_cm),
    "cmload": (cm_load, print_cm_load),
    "twotone": (two_tone, print_two_tone),
}


def run_points(function, points, jobs, runs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, point, runs) for point in points]
        results = []
        for point, future in zip(points, futures):
            results.append((point, future.result()))
            print(f"done {function.__name__} at {point.label()}", file=sys.stderr, flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the op-amp's own benches")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["offset", "waveform", "check"])
    parser.add_argument("--point", nargs="+", choices=list(POINTS), default=list(POINTS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--scale", type=float, default=1.0, help="tone amplitude over the wanted level")
    parser.add_argument("--waveform", action="store_true",
                        help="run the two tones over the quad's common-mode current instead of its mean")
    parser.add_argument("--size", action="append", default=[], metavar="NAMES=W,L",
                        help="multiply the W and L of these devices, for a trial of the op and offset benches")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--runs", type=Path, help="keep the run folders here (default: removed)")
    args = parser.parse_args(argv)
    if args.size and args.bench not in ("op", "offset"):
        parser.error("only the op and offset benches take --size")

    runs = args.runs or Path(tempfile.mkdtemp(prefix="opamp_"))
    runs.mkdir(parents=True, exist_ok=True)
    points = [POINTS[name] for name in args.point]
    try:
        opamp = scaled(args.size) if args.size else None
        if args.bench == "waveform":
            make_waveform(runs)
            return 0
        if args.bench == "check":
            return 1 if run_checks(points[0], runs) else 0
        if args.bench == "offset":
            point = points[0]
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                samples = list(pool.map(lambda seed: offset_sample(point, runs, seed, opamp),
                                        range(1, args.samples + 1)))
            print_offset(point, samples)
            return 0
        function, report = BENCHES[args.bench]
        if args.bench == "twotone":
            function = lambda point, folder: two_tone(point, folder, args.scale, args.waveform)
            function.__name__ = "two_tone"
        if args.bench == "op":
            function = lambda point, folder: op_point(point, folder, opamp)
            function.__name__ = "op_point"
        report(run_points(function, points, args.jobs, runs))
        return 0
    except (BenchError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        if not args.runs:
            shutil.rmtree(runs, ignore_errors=True)


if __name__ == "__main__":
    sys.exit(main())
