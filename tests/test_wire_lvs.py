# Wiring-cell LVS tests
import subprocess
import sys

import pytest

from coemix.checks import wire_lvs

RING = ".subckt ring vss\n.ends\n"


def test_match():
    assert wire_lvs.compare(RING, 'substrate "vss" 0 0\n', ["vss"], "ring") == []


def test_renamed_port_fails():
    problems = wire_lvs.compare(".subckt ring gnd\n.ends\n", "", ["vss"], "ring")
    assert any("ports" in p for p in problems)


def test_extra_net_fails():
    problems = wire_lvs.compare(RING, 'substrate "vss" 0\nnode "a_1_2#" 0 0\n', ["vss"], "ring")
    assert any("a_1_2#" in p for p in problems)


def test_device_fails():
    text = ".subckt ring vss\nX0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    assert any("element" in p for p in wire_lvs.compare(text, "", ["vss"], "ring"))


@pytest.mark.parametrize("text", ["", ".subckt ring vss\n", "garbage line\n", ".subckt other vss\n.ends\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(wire_lvs.WireLvsError):
        wire_lvs.compare(text, "", ["vss"], "ring")


def run(*args):
    return subprocess.run([sys.executable, "-m", "coemix.checks.wire_lvs", *args], capture_output=True, text=True)


def test_missing_layout_fails(tmp_path):
    result = run("coemix_guard_ring", "--gds", str(tmp_path / "none.gds"))
    print(result.stdout)
    assert result.returncode == 1 and "FAIL" in result.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run("coemix_guard_ring", "--gds", str(path))
    print(result.stdout)
    assert result.returncode == 1 and "FAIL" in result.stdout
