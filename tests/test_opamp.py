# Op-amp block and bench tests
import math
import os
from pathlib import Path

import numpy as np
import pytest

from coemix.benches import opamp as bench
from coemix.benches.opamp import F1, F2, F3_HIGH, F3_LOW, POINTS, QUAD_MEAN, BenchError, Point
from coemix.blocks.opamp import MIM_MIN, MIN_W, UNIT, UNIT_LENGTH, OpAmp

ROOT = Path(__file__).resolve().parent.parent
NEEDS_KIT = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the sky130A kit under $PDK_ROOT")
HEADER = "time_s,current_p_a,current_n_a,node_p_v,node_n_v"


def element_lines(netlist, prefix):
    return [line.split() for line in netlist.splitlines() if line.startswith(prefix)]


# Block checks

def test_design_passes_check():
    OpAmp().check()


def test_duplicate_name_raises():
    opamp = OpAmp(resistors=OpAmp().resistors + [("mb", "vdd", "vss", 1)])
    with pytest.raises(ValueError, match="mb appears twice"):
        opamp.check()


@pytest.mark.parametrize("length, good", [(0.34, False), (0.35, True)])
def test_pfet_length_limit(length, good, replaced):
    opamp = OpAmp(mos=replaced(OpAmp().mos, "mpr", f7=length))
    if good:
        opamp.check()
        return
    with pytest.raises(ValueError, match="mpr l"):
        opamp.check()


@pytest.mark.parametrize("width, good", [(MIN_W - 0.01, False), (MIN_W, True)])
def test_nfet_width_limit(width, good, replaced):
    opamp = OpAmp(mos=replaced(OpAmp().mos, "mka", f6=width))
    if good:
        opamp.check()
        return
    with pytest.raises(ValueError, match="mka w"):
        opamp.check()


def test_unknown_device_type_raises(replaced):
    with pytest.raises(ValueError, match="not n or p"):
        OpAmp(mos=replaced(OpAmp().mos, "mb", f1="q")).check()


@pytest.mark.parametrize("units", [0, 1.5, True, "2", None])
def test_resistor_units_raise(units, replaced):
    with pytest.raises(ValueError, match="whole number of units"):
        OpAmp(resistors=replaced(OpAmp().resistors, "rz", f3=units)).netlist()


def test_one_unit_resistor_passes(replaced):
    OpAmp(resistors=replaced(OpAmp().resistors, "rz", f3=1)).check()


@pytest.mark.parametrize("side, good", [(MIM_MIN - 0.01, False), (MIM_MIN, True)])
def test_capacitor_side_limit(side, good, replaced):
    opamp = OpAmp(capacitors=replaced(OpAmp().capacitors, "cca", f3=side))
    if good:
        opamp.check()
        return
    with pytest.raises(ValueError, match="cca side"):
        opamp.check()


@pytest.mark.parametrize("net", ["1da", "d-a", "", "d a", None])
@pytest.mark.parametrize("list_name, name, field", [("mos", "mn1a", "f2"), ("resistors", "rca", "f1"),
                                                    ("capacitors", "cca", "f2")])
def test_bad_net_name_raises(list_name, name, field, net, replaced):
    entries = replaced(getattr(OpAmp(), list_name), name, **{field: net})
    with pytest.raises(ValueError, match=f"{name} net"):
        OpAmp(**{list_name: entries}).netlist()


# Rendered netlist

def test_mos_lines_carry_diffusion_and_no_multiplier():
    netlist = OpAmp().netlist()
    lines = [line for line in netlist.splitlines() if "sky130_fd_pr__" in line and "fet_" in line]
    print(f"{len(lines)} MOS finger lines")
    assert len(lines) == sum(len(fingers) for fingers in OpAmp().fingers().values())
    for line in lines:
        for key in ("ad=", "as=", "pd=", "ps="):
            assert f" {key}" in line, line
    assert not [line for line in netlist.splitlines() if " m=" in line]


def test_resistors_render_as_unit_chains():
    netlist = OpAmp().netlist()
    lines = element_lines(netlist, "XR")

    # group the unit lines by resistor, in their index order
    chains = {}
    for words in lines:
        name, index = words[0][2:].rsplit("_", 1)
        chains.setdefault(name, []).append((int(index), words))
    assert set(chains) == {entry[0] for entry in OpAmp().resistors}

    for name, a, b, units in OpAmp().resistors:
        chain = [words for _, words in sorted(chains[name])]
        assert [index for index, _ in sorted(chains[name])] == list(range(units))
        assert chain[0][1] == a and chain[-1][2] == b
        for first, second in zip(chain, chain[1:]):
            assert first[2] == second[1]
        for words in chain:
            assert words[3:] == ["vss", f"sky130_fd_pr__{UNIT}", f"l={UNIT_LENGTH}"]
        print(f"{name}: {units} units from {a} to {b}")


def test_inner_resistor_nodes_are_private():
    netlist = OpAmp().netlist()
    device_nets = {net for words in element_lines(netlist, "Xm") for net in words[1:5]}
    inner = {net for words in element_lines(netlist, "XR") for net in words[1:3]}
    inner -= {net for entry in OpAmp().resistors for net in entry[1:3]}
    assert inner and not inner & device_nets


def test_fingers_sum_to_total_width():
    fingers = OpAmp().fingers()
    for name, kind, *_, w, l in OpAmp().mos:
        assert sum(finger.w for finger in fingers[name]) == pytest.approx(w, abs=1e-9)
        assert all(finger.w <= 10.0 and finger.l == l for finger in fingers[name])


def test_rendered_widths_match_fingers():
    netlist = OpAmp().netlist()
    widths = {}
    for words in element_lines(netlist, "Xm"):
        name = words[0][1:].rsplit("_", 1)[0]
        widths[name] = widths.get(name, 0.0) + float(words[6].removeprefix("w="))
    assert widths == pytest.approx({entry[0]: entry[6] for entry in OpAmp().mos})


# Printed values

def test_values_reads_each_name():
    log = ("v(vp) = 2.700000e-01\n"
           "  @m.xoa.xmb_0.msky130_fd_pr__nfet_01v8_lvt[id] = 1e-06\n"
           "phase_deg           =  -1.234500e+02\n")
    found = bench.values(log, ["v(vp)", "@m.xoa.xmb_0.msky130_fd_pr__nfet_01v8_lvt[id]", "phase_deg"])
    assert found == {"v(vp)": 0.27, "@m.xoa.xmb_0.msky130_fd_pr__nfet_01v8_lvt[id]": 1e-6, "phase_deg": -123.45}


def test_values_returns_first_printed():
    assert bench.values("x = 1\nx = 2\n", ["x"]) == {"x": 1.0}


def test_values_ignores_longer_names():
    log = "cmin_fu_hz = 5\nfu_hz = 7\nv(vp)x = 1\n"
    assert bench.values(log, ["fu_hz"]) == {"fu_hz": 7.0}
    with pytest.raises(BenchError, match="no value for v"):
        bench.values(log, ["v(vp)"])


@pytest.mark.parametrize("log", ["", "y = 1\n", "x = abc\n", "x = nan\n", "x = inf\n", "x = 1e999\n", "x =\n"])
def test_values_missing_or_garbled_raises(log):
    with pytest.raises(BenchError, match="x"):
        bench.values(log, ["x"])


def test_values_number_with_trailing_letters_raises():
    with pytest.raises(BenchError):
        bench.values("x = 1.5abc\n", ["x"])


def test_values_empty_value_before_number_line_raises():
    with pytest.raises(BenchError):
        bench.values("x =\n0.5\n", ["x"])


def test_run_deck_returns_log(tmp_path, fake_ngspice):
    ngspice = fake_ngspice('echo "v(outp) = 3.1e-01"')
    log = bench.run_deck(tmp_path, "deck.sp", ngspice=ngspice)
    assert bench.values(log, ["v(outp)"]) == {"v(outp)": 0.31}


@pytest.mark.parametrize("body", ['echo "Error: no such vector"', "exit 1"])
def test_run_deck_failure_raises(tmp_path, fake_ngspice, body):
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.run_deck(tmp_path, "deck.sp", ngspice=fake_ngspice(body))


# Inversion region

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("overdrive, expected", [(-0.0501, "weak"), (-0.0499, "moderate"), (0.0999, "moderate"),
                                                 (0.1001, "strong")])
def test_region_boundaries(sign, overdrive, expected):
    vth = 0.4
    assert bench.region(sign * (vth + overdrive), sign * vth) == expected


# R_F loop

def loop(phase=-120.0, peaking=5.0, bandwidth=1e6):
    return dict(t0_db=40.0, fu_hz=5e6, phase_deg=phase, z0_db=0.0, zpk_db=peaking, bw_hz=bandwidth)


@pytest.mark.parametrize("phase, margin", [(-120.0, 60.0), (170.0, -10.0), (-190.0, -10.0), (-90.0, 90.0)])
def test_phase_margin(phase, margin):
    result = bench.reduce_loop(loop(phase))
    assert result["margin_deg"] == pytest.approx(margin)
    assert result["fu_mhz"] == pytest.approx(5.0)


@pytest.mark.parametrize("phase, meets", [(-120.0, True), (-120.1, False)])
def test_margin_target(phase, meets):
    assert bench.reduce_loop(loop(phase, peaking=3.5))["meets"] == meets


@pytest.mark.parametrize("peaking, bandwidth, meets", [(3.0, 2.5e6, True), (3.01, 2.5e6, False), (3.0, 2.49e6, False)])
def test_peaking_target_at_low_margin(peaking, bandwidth, meets):
    result = bench.reduce_loop(loop(-150.0, peaking, bandwidth))
    assert result["peaking_db"] == pytest.approx(peaking)
    assert result["meets"] == meets


def test_loop_missing_value_raises():
    found = loop()
    del found["zpk_db"]
    with pytest.raises(KeyError):
        bench.reduce_loop(found)


# Common-mode load

TT = POINTS["tt"]


def cm_values(**changes):
    found = dict(vp_max=0.29, vp_min=0.25, vn_max=0.29, vn_min=0.25, vref_avg=0.27, head_p=0.2, head_n=0.2,
                 source_p=0.2, source_n=0.2, out_max=0.4, out_min=0.2, idd_avg=-30e-6)
    found.update(changes)
    return found


@pytest.mark.parametrize("low_p, low_n", [(0.24, 0.26), (0.26, 0.24)])
def test_dip_picks_lower(low_p, low_n):
    result = bench.reduce_cm(TT, cm_values(vp_min=low_p, vn_min=low_n))
    assert result["dip_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("high_p, high_n", [(0.30, 0.28), (0.28, 0.30)])
def test_rise_picks_higher(high_p, high_n):
    result = bench.reduce_cm(TT, cm_values(vp_max=high_p, vn_max=high_n))
    assert result["rise_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("kind", ["head", "source"])
@pytest.mark.parametrize("low_first", [True, False])
@pytest.mark.parametrize("shortfall, meets", [(1e-6, False), (0.0, True)])
def test_headroom_against_four_phi(kind, low_first, shortfall, meets):
    low = TT.four_phi - shortfall
    pair = (low, 0.2) if low_first else (0.2, low)
    result = bench.reduce_cm(TT, cm_values(**{f"{kind}_p": pair[0], f"{kind}_n": pair[1]}))
    assert result[f"{kind}_mv"] == pytest.approx(low * 1e3)
    assert result["meets"] == meets


def test_cm_supply_and_four_phi():
    result = bench.reduce_cm(TT, cm_values())
    assert result["supply_ua"] == pytest.approx(30.0)
    assert result["four_phi_mv"] == pytest.approx(4 * 8.617333e-5 * 300.15 * 1e3)


# Line amplitudes

STEP = bench.TWO_TONE_STEP
TIME = np.arange(round(bench.TWO_TONE_WINDOW / STEP)) * STEP


@pytest.mark.parametrize("shape", [np.sin, np.cos])
def test_line_amplitude_exact(shape):
    signal = 0.3 + 0.07 * shape(2 * np.pi * 1e6 * TIME + 0.4)
    assert bench.line_amplitudes(signal, STEP, [1e6, 2e6]) == pytest.approx([0.07, 0.0], abs=1e-12)


@pytest.mark.parametrize("frequency", [1.025e6, 1e6 + 1e3])
def test_line_off_window_raises(frequency):
    with pytest.raises(BenchError, match="whole periods"):
        bench.line_amplitudes(np.zeros(len(TIME)), STEP, [1e6, frequency])


# Two tones

def two_tone_signal(tones, products):
    lines = zip((F1, F2, F3_LOW, F3_HIGH), tones + products, (0.1, 0.7, 1.3, 2.1))
    return 0.3 + sum(amplitude * np.cos(2 * np.pi * frequency * TIME + phase) for frequency, amplitude, phase in lines)


@pytest.mark.parametrize("tones", [(0.09, 0.08), (0.08, 0.09)])
@pytest.mark.parametrize("products", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_products_against_smaller_tone(tones, products):
    result = bench.reduce_two_tone(two_tone_signal(tones, products), STEP)
    print(f"tones {tones}, products {products}: {result['products_db']:.3f} dB")
    assert result["products_db"] == pytest.approx(20 * math.log10(0.08 / 3e-4), abs=1e-9)
    assert result["tone_mv"] == pytest.approx(85.0)
    assert (result["low_uv"], result["high_uv"]) == pytest.approx((products[0] * 1e6, products[1] * 1e6))


def test_two_tone_short_window_raises():
    with pytest.raises(BenchError, match="whole periods"):
        bench.reduce_two_tone(two_tone_signal((0.09, 0.08), (1e-4, 3e-4))[:-7], STEP)


# Offset

@pytest.mark.parametrize("count", [0, 1])
def test_statistics_needs_two(count):
    with pytest.raises(BenchError, match="two samples"):
        bench.statistics([{"offset_mv": 1.0}] * count, "offset_mv")


def test_statistics_known_values():
    mean, sigma = bench.statistics([{"offset_mv": value} for value in (1.0, 2.0, 3.0, 4.0)], "offset_mv")
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_statistics_missing_key_raises():
    with pytest.raises(KeyError):
        bench.statistics([{"offset_mv": 1.0}, {"sources_mv": 2.0}], "offset_mv")


# vp and vn at 0.27 V, R_F of 200 kOhm, msa 0.1 uA above msb and the sinks equal:
# outn = 0.27 + 200k * (2.7 - 1.9) uA = 0.43 V, outp = 0.27 + 200k * (2.7 - 1.8) uA = 0.45 V
@pytest.mark.parametrize("swap", [False, True])
def test_offset_hand_example(swap):
    currents = dict(msa=2.0e-6, msb=1.9e-6, mka=0.1e-6, mkb=0.1e-6)
    found = {"v(outp)": 0.45, "v(outn)": 0.43, "v(vp)": 0.27, "v(vn)": 0.27}
    if swap:
        currents["msa"], currents["msb"] = currents["msb"], currents["msa"]
        found["v(outp)"], found["v(outn)"] = found["v(outn)"], found["v(outp)"]
    result = bench.reduce_offset(found, currents)
    sign = -1 if swap else 1
    assert QUAD_MEAN == pytest.approx(2.7e-6)
    assert result["sources_mv"] == pytest.approx(sign * 20.0, rel=1e-9)
    assert result["offset_mv"] == pytest.approx(sign * 20.0, rel=1e-9)
    if not swap:
        assert result["feedback_kohm"] == pytest.approx(200.0)


def test_offset_missing_current_raises():
    with pytest.raises(KeyError):
        bench.reduce_offset({"v(outp)": 0.45, "v(outn)": 0.43, "v(vp)": 0.27}, dict(msa=1e-6, msb=1e-6, mka=0.0))


# Waveform file

def waveform_rows(count=12):
    return [f"{k * 5e-8:g},{1e-6 + k * 1e-8:g},{1e-6:g},0.02,0.02" for k in range(count)]


def write_waveform(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_waveform_good(tmp_path):
    data = bench.read_waveform(write_waveform(tmp_path / "wave.csv", ["# note", HEADER] + waveform_rows()))
    assert data.shape == (12, 5)
    assert data[-1, 0] == pytest.approx(55e-8)


def spoiled(fault):
    rows = waveform_rows()
    if fault == "header":
        return ["time,current_p,current_n,node_p,node_n"] + rows
    if fault == "no header":
        return rows
    if fault == "letters":
        rows[4] = "2e-07,1e-06,x,0.02,0.02"
    elif fault == "four numbers":
        rows[4] = "2e-07,1e-06,1e-06,0.02"
    elif fault == "nan":
        rows[4] = "2e-07,nan,1e-06,0.02,0.02"
    elif fault == "few rows":
        rows = rows[:9]
    elif fault == "late start":
        rows[0] = "1e-09,1e-06,1e-06,0.02,0.02"
    elif fault == "repeated time":
        rows[5] = rows[4]
    elif fault == "falling time":
        rows[4], rows[5] = rows[5], rows[4]
    return [HEADER] + rows


@pytest.mark.parametrize("fault", ["header", "no header", "letters", "four numbers", "nan", "few rows", "late start",
                                   "repeated time", "falling time"])
def test_read_waveform_faults_raise(tmp_path, fault):
    path = write_waveform(tmp_path / "wave.csv", spoiled(fault))
    with pytest.raises(BenchError) as error:
        bench.read_waveform(path)
    print(f"{fault}: {error.value}")


@pytest.mark.parametrize("text", [None, ""])
def test_read_waveform_missing_or_empty_raises(tmp_path, text):
    path = tmp_path / "wave.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        bench.read_waveform(path)


def test_committed_waveform():
    data = bench.read_waveform(ROOT / "tests/cases/quad_cm_waveform.csv")
    currents = data[:, 1:3]
    print(f"{len(data)} rows, current {currents.min() * 1e6:.2f} to {currents.max() * 1e6:.2f} uA")
    assert currents.min() > 0.2e-6 and currents.max() < 6e-6


# Piecewise-linear sources

def pwl_points(text):
    numbers = [float(word) for word in text.split()]
    return numbers[0::2], numbers[1::2]


@pytest.mark.parametrize("stop, periods", [(6.0, 2), (6.001, 3), (5.999, 2), (0.5, 1)])
def test_pwl_repeats_to_cover_stop(stop, periods):
    times, values = pwl_points(bench.pwl([0.0, 1.0, 2.0, 3.0], [5.0, 6.0, 7.0, 5.0], stop))
    assert times == [float(t) for t in range(3 * periods + 1)]
    assert values == [5.0] + [6.0, 7.0, 5.0] * periods


@pytest.mark.parametrize("stop", [bench.CM_STOP, bench.TWO_TONE_SETTLE + bench.TWO_TONE_WINDOW])
def test_pwl_of_committed_waveform(stop):
    data = bench.read_waveform()
    times, values = pwl_points(bench.pwl(data[:, 0], data[:, 1], stop))
    period = data[-1, 0]
    print(f"stop {stop:g} s: {len(times)} points to {times[-1]:g} s")
    assert len(set(times)) == len(times)
    assert np.all(np.diff(times) > 0)
    assert stop <= times[-1] < stop + period
    assert values[len(data)] == pytest.approx(data[1, 1], rel=1e-5)


# Broken loops

def test_broken_device_sees_new_net():
    netlist = OpAmp().netlist()
    text = bench.broken(netlist, "opamp_cmin", "mnz2", "z", "z")
    lines = text.splitlines()
    subckt = next(line for line in lines if line.startswith(".subckt"))
    assert subckt == ".subckt opamp_cmin " + " ".join(OpAmp().ports()) + " z brk_in"
    assert lines[-1] == ".ends opamp_cmin"

    # check the broken device and its neighbours on z
    for words in element_lines(text, "Xmnz2_"):
        assert words[1:5] == ["qs", "brk_in", "vss", "vss"]
    for words in element_lines(text, "Xmnz_"):
        assert words[1:5] == ["z", "z", "vss", "vss"]
    assert "brk_in" not in "\n".join(line for line in lines if not line.startswith((".subckt", "Xmnz2_")))
    assert len(lines) == len(netlist.splitlines())


def test_broken_body_net():
    text = bench.broken(OpAmp().netlist(), "opamp_cmout", "mfa", "ocm", "ocm")
    assert [words[1:5] for words in element_lines(text, "Xmfa_")] == [["nf", "qb", "vdd", "brk_in"]]
    assert element_lines(text, "XRroa_19")[0][2] == "ocm"


@pytest.mark.parametrize("device, net, says", [("mzz", "z", "no device mzz"), ("mnz", "ocm", "has no net ocm"),
                                               ("mn", "z", "no device mn")])
def test_broken_bad_request_raises(device, net, says):
    with pytest.raises(BenchError, match=says):
        bench.broken(OpAmp().netlist(), "opamp_x", device, net, net)


# Kit header

def test_header_without_kit_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        bench.header(TT)


@NEEDS_KIT
def test_header_made_up_process_raises():
    with pytest.raises(BenchError, match="no process corner 'nokit'"):
        bench.header(Point("nokit", "nokit", 27, 0.6))


@NEEDS_KIT
@pytest.mark.parametrize("res, cap", [("low", "nom"), ("nom", "high"), ("nokit", "nokit")])
def test_header_mixed_rescap_raises(res, cap):
    with pytest.raises(BenchError, match="resistor and capacitor corner"):
        bench.header(Point("x", "tt", 27, 0.6, res, cap))


@NEEDS_KIT
def test_header_seed():
    plain = bench.header(TT).splitlines()
    seeded = bench.header(TT, seed=7).splitlines()
    assert ".param MC_MM_SWITCH=0" in plain and not [line for line in plain if "seed" in line]
    assert ".param MC_MM_SWITCH=1" in seeded and ".option seed=7" in seeded


@NEEDS_KIT
def test_header_every_point():
    for point in POINTS.values():
        text = bench.header(point)
        assert f"parameters_fet_{point.process}.spice" in text


# Real operating point

@NEEDS_KIT
def test_real_op_point_at_tt(tmp_path, monkeypatch):
    resistor = ROOT / "build/spice/coemix_res_rf.spice"
    assert resistor.is_file(), f"no {resistor}: the tests run after make"
    monkeypatch.chdir(ROOT)

    print("running the op-amp operating point at tt, 27 C, 0.6 V")
    summary, table = bench.op_point(TT, tmp_path)
    print(f"vp {summary['vp']:.4f} V, vref {summary['vref']:.4f} V, outp {summary['outp']:.4f} V, "
          f"op-amp {summary['opamp_ua']:.1f} uA")
    assert abs(summary["vp"] - summary["vref"]) < 0.020
    assert abs(summary["outp"] - 0.3) < 0.040
    assert summary["opamp_ua"] < 70.0
    assert [row["name"] for row in table] == OpAmp().supply_devices()


# Sized variants

def test_scaled_multiplies_only_the_named_devices():
    opamp = bench.scaled(["mp1a,mp1b=2,2", "msa=1,3"])
    rows = {row[0]: row for row in opamp.mos}
    base = {row[0]: row for row in OpAmp().mos}
    assert rows["mp1a"][6:] == (base["mp1a"][6] * 2, base["mp1a"][7] * 2)
    assert rows["msa"][6:] == (base["msa"][6], base["msa"][7] * 3)
    assert rows["msb"] == base["msb"]
    opamp.netlist()


@pytest.mark.parametrize("size, message", [
    ("mp1a=2", "cannot read"), ("mp1a,=2,2", "cannot read"), ("=2,2", "cannot read"), ("mp1a=x,2", "cannot read"),
    ("mp1a=0,2", "positive"), ("mp1a=2,-1", "positive"), ("nokit=2,2", "no device"),
])
def test_scaled_refuses_a_bad_size(size, message):
    with pytest.raises(BenchError, match=message):
        bench.scaled([size])


def test_scaled_refuses_a_device_twice():
    with pytest.raises(BenchError, match="twice"):
        bench.scaled(["mp1a=2,2", "mp1a,mp1b=1,3"])


def test_size_only_for_op_and_offset():
    with pytest.raises(SystemExit):
        bench.main(["loop", "--size", "mp1a=2,2"])
