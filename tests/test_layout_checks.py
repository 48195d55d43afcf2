# Layout check tests
import importlib.util
import random
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from coemix import layout_checks as checks
from coemix.layout_checks import Finger

ROOT = Path(__file__).resolve().parent.parent
BUILT = ["coemix_quad", "coemix_quad_small", "coemix_guard_ring"]
PITCH = 1.0


def load_draw_cases():
    spec = importlib.util.spec_from_file_location("draw_cases", ROOT / "tests/cases/draw_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


draw_cases = load_draw_cases()


def run_cli(*files):
    result = subprocess.run([sys.executable, "-m", "coemix.layout_checks", *map(str, files)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"building {' '.join(BUILT)} into {out}")
    result = subprocess.run([sys.executable, "-m", "coemix.build", "--out", str(out), *BUILT],
                            cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, f"build failed:\n{result.stdout}\n{result.stderr}"
    return {name: out / "gds" / f"{name}.gds" for name in BUILT}


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return draw_cases.draw_cases(tmp_path_factory.mktemp("cases"))


# Synthetic finger lists

def row(order="ABCDDCBA", first_dummy=True, last_dummy=True, y=0.0, island=0, vertical=False):
    names = ["dummy"] * first_dummy + list(order) + ["dummy"] * last_dummy
    fingers = []
    for i, name in enumerate(names):
        x0, y0, x1, y1 = i * PITCH, y, i * PITCH + 0.5, y + 2.0
        if vertical:
            x0, y0, x1, y1 = y0, x0, y1, x1
        if name == "dummy":
            fingers.append(Finger(x0, y0, x1, y1, "vss", "s", "s", island))
        else:
            fingers.append(Finger(x0, y0, x1, y1, "g" + name.lower(), "s", "d", island))
    return fingers


def move(fingers, gate, dx=0.0, dy=0.0, which=None):
    """Move the fingers of one gate, or only its finger number which."""
    out, seen = [], 0
    for finger in fingers:
        if finger.gate == gate and not finger.dummy:
            if which is None or which == seen:
                finger = replace(finger, x0=finger.x0 + dx, x1=finger.x1 + dx,
                                 y0=finger.y0 + dy, y1=finger.y1 + dy)
            seen += 1
        out.append(finger)
    return out


def ring(inner, width=0.41, gap=None):
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    if gap:
        middle = (X0 + X1) / 2
        return sides + [(X0, Y0, middle - gap / 2, y0), (middle + gap / 2, Y0, X1, y0)]
    return sides + [(X0, Y0, X1, y0)]


# Common centroid rule

def test_centroid_passes_on_symmetric_row():
    assert checks.check_common_centroid(row()) == []
    assert checks.check_common_centroid(row() + row(y=5.0, island=1)) == []


@pytest.mark.parametrize("dx, fails", [(0.0, False), (0.005, False), (0.01, True)])
def test_centroid_limit_in_x(dx, fails):
    violations = checks.check_common_centroid(move(row(), "gb", dx=dx))
    print(f"gb off by {dx} um: {violations}")
    assert bool(violations) == fails
    if fails:
        assert "gate gb" in violations[0].message and "+0.010" in violations[0].message


@pytest.mark.parametrize("dy, fails", [(0.0, False), (0.02, True)])
def test_centroid_limit_in_y(dy, fails):
    # half of gb's fingers move, so its centroid moves by dy / 2
    fingers = move(row(), "gb", dy=dy) + row(y=5.0, island=1)
    violations = checks.check_common_centroid(fingers)
    print(f"gb bottom row off by {dy} um: {violations}")
    assert bool(violations) == fails
    if fails:
        assert "gate gb" in violations[0].message


@pytest.mark.parametrize("gate", ["gb", "gc"])
@pytest.mark.parametrize("reverse", [False, True])
def test_device_moved_by_one_pitch_fails(gate, reverse):
    fingers = move(row(), gate, dx=PITCH, which=0)
    if reverse:
        fingers.reverse()
    violations = checks.check_common_centroid(fingers)
    print(f"{gate} moved, reversed {reverse}: {violations}")
    assert len(violations) == 1
    assert f"worst is gate {gate} " in violations[0].message
    assert "1 of 4" in violations[0].message


@pytest.mark.parametrize("far, near", [("gb", "gc"), ("gc", "gb")])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_moved_devices(far, near, reverse):
    fingers = move(move(row(), far, dx=2 * PITCH, which=0), near, dx=PITCH, which=0)
    if reverse:
        fingers.reverse()
    violations = checks.check_common_centroid(fingers)
    print(f"{far} by two pitches, {near} by one, reversed {reverse}: {violations}")
    assert len(violations) == 1
    assert f"worst is gate {far} " in violations[0].message
    assert "2 of 4" in violations[0].message


def test_devices_follow_nets_not_gates():
    # one finger of gb on other diffusion nets is a device of its own
    fingers = row()
    index = next(i for i, f in enumerate(fingers) if f.gate == "gb")
    fingers[index] = replace(fingers[index], source="x", drain="y")
    violations = checks.check_common_centroid(fingers)
    print(violations)
    assert violations and "gate gb" in violations[0].message


def test_separate_islands_are_separate_arrays():
    # two rows that share no device are checked on their own
    left = row("ABBA")
    right = [replace(f, x0=f.x0 + 20, x1=f.x1 + 20, island=1,
                     gate=f.gate if f.dummy else f.gate.upper()) for f in row("ABBA")]
    assert checks.check_common_centroid(left + right) == []


# End dummies rule

@pytest.mark.parametrize("first, last, failing", [
    (True, True, []), (False, True, ["first"]), (True, False, ["last"]), (False, False, ["first", "last"]),
])
@pytest.mark.parametrize("vertical", [False, True])
def test_end_dummies(first, last, failing, vertical):
    violations = checks.check_end_dummies(row(first_dummy=first, last_dummy=last, vertical=vertical))
    print(f"first {first}, last {last}, vertical {vertical}: {violations}")
    assert [v.message.split(": ")[1].split()[0] for v in violations] == failing


def test_end_dummies_ignore_finger_order_and_single_fingers():
    fingers = row(first_dummy=False)[::-1] + [Finger(30, 0, 30.5, 2, "gx", "a", "b", 5)]
    violations = checks.check_end_dummies(fingers)
    assert len(violations) == 1 and "first" in violations[0].message


# Guard ring rule

INNER = (-1.0, -1.0, 11.0, 3.0)


def test_closed_ring_passes():
    assert checks.check_guard_rings(row(), ring(INNER)) == []


def test_ring_with_minimum_gap_fails():
    violations = checks.check_guard_rings(row(), ring(INNER, gap=0.27))
    print(violations)
    assert "is open" in violations[0].message
    assert "(-1.410, -1.410) to (11.410, 3.410)" in violations[0].message
    assert abs(violations[0].x - 5.0) < 0.2 and abs(violations[0].y + 1.205) < 0.2
    assert "10 of 10 fingers" in violations[1].message


def test_finger_outside_ring_fails():
    stray = Finger(20, 0, 20.5, 2, "gx", "a", "b", 7)
    violations = checks.check_guard_rings(row() + [stray], ring(INNER))
    assert len(violations) == 1 and "island 7" in violations[0].message


def test_nested_rings_and_tap_strips():
    # fingers inside the outer ring only, and a solid strip that is no ring
    taps = ring((-5, -5, 20, 8)) + ring((30, 0, 40, 10)) + [(12, -2, 13, 5)]
    assert checks.check_guard_rings(row(), taps) == []


# Synthetic GDS cases

@pytest.mark.parametrize("name, failing", [
    ("centroid_pass", []),
    ("centroid_swapped", ["common_centroid"]),
    ("no_first_dummy", ["end_dummies"]),
    ("no_last_dummy", ["end_dummies"]),
    ("ring_gap", ["guard_rings"]),
    ("split_drain_bus", ["common_centroid"]),
])
def test_drawn_cases(cases, name, failing):
    result = run_cli(cases[name])
    failed = sorted({line.split()[1] for line in result.stdout.splitlines() if line.startswith("FAIL")})
    passed = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("PASS")]
    assert failed == failing
    assert len(passed) == 3 - len(failing)
    assert result.returncode == (1 if failing else 0)


def test_drawn_row_extracts_by_connectivity(cases):
    fingers = checks.extract_fingers(cases["centroid_pass"])
    print(*fingers, sep="\n")
    assert len(fingers) == 10 and {f.island for f in fingers} == {0}
    assert sum(f.dummy for f in fingers) == 2
    assert set(checks.devices_of(fingers)) == {(g, ("d", "s")) for g in ("ga", "gb", "gc", "gd")}

    # halves of a bus that share only a label stay separate nets
    split = checks.extract_fingers(cases["split_drain_bus"])
    assert len(checks.devices_of(split)) == 8


def test_swapped_case_names_a_swapped_device(cases):
    found = checks.extract(cases["centroid_swapped"])
    violations = checks.check_common_centroid(found.fingers)
    assert len(violations) == 1
    assert "gate ga " in violations[0].message or "gate gb " in violations[0].message


def test_draw_cases_script(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tests/cases/draw_cases.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0
    assert sorted(p.stem for p in tmp_path.glob("*.gds")) == sorted(draw_cases.CASES)


# Built cells

@pytest.mark.parametrize("name", BUILT)
def test_built_cells_pass(built, name):
    found = checks.extract(built[name])
    print(f"{name}: {len(found.fingers)} fingers, {len(found.taps)} tap shapes")
    assert checks.check_common_centroid(found.fingers) == []
    assert checks.check_end_dummies(found.fingers) == []
    assert checks.check_guard_rings(found.fingers, found.taps) == []
    if name != "coemix_guard_ring":
        assert any(f.dummy for f in found.fingers)
        assert len(checks.devices_of(found.fingers)) == 4


def test_cli_passes_built_cells(built):
    result = run_cli(*built.values())
    assert result.returncode == 0
    assert result.stdout.count("PASS") == 3 * len(built)
    assert "no MOS fingers, nothing to check" in result.stdout


# Unusable files

def write_bytes(path, data):
    path.write_bytes(data)
    return path


def unusable_files(folder, built_gds):
    noise = random.Random(7).randbytes(4096)
    empty_layout = db.Layout()
    empty_layout.write(str(folder / "no_cell.gds"))
    blank = db.Layout()
    blank.create_cell("blank")
    blank.write(str(folder / "blank.gds"))

    # poly over the end of the diffusion leaves a gate with one side only
    lopsided = db.Layout()
    cell = lopsided.create_cell("lopsided")
    cell.shapes(lopsided.layer(*draw_cases.DIFF)).insert(db.DBox(0, 0, 2, 2))
    cell.shapes(lopsided.layer(*draw_cases.POLY)).insert(db.DBox(1.5, -0.2, 2.5, 2.2))
    lopsided.write(str(folder / "lopsided.gds"))
    return {
        "missing": folder / "missing.gds",
        "empty": write_bytes(folder / "empty.gds", b""),
        "random": write_bytes(folder / "random.gds", noise),
        "garbled": write_bytes(folder / "garbled.gds", b"\x00\x06\x00\x02\x02\x58" + noise),
        "truncated": write_bytes(folder / "truncated.gds", built_gds.read_bytes()[:3000]),
        "no_cell": folder / "no_cell.gds",
        "blank": folder / "blank.gds",
        "lopsided": folder / "lopsided.gds",
        "folder": folder,
    }


@pytest.mark.parametrize("kind", [
    "missing", "empty", "random", "garbled", "truncated", "no_cell", "blank", "lopsided", "folder",
])
def test_unusable_file_fails(tmp_path, cases, kind):
    path = unusable_files(tmp_path, cases["centroid_pass"])[kind]
    result = run_cli(path)
    assert result.returncode != 0
    assert "ERROR" in result.stderr and "PASS" not in result.stdout


def test_unusable_file_does_not_hide_others(tmp_path, cases):
    result = run_cli(cases["centroid_pass"], tmp_path / "missing.gds")
    assert result.returncode == 2
    assert result.stdout.count("PASS") == 3
