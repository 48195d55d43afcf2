# ngspice plumbing tests
import numpy as np
import pytest

from coemix.benches import spice
from coemix.benches.spice import SpiceError

HEADER = ["v-sweep", "v(out)"]

DIVIDER = """\
* RC divider at DC
v1 in 0 1
r1 in out 1k
r2 out 0 3k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc v1 0 1 0.25
wrdata divider.txt v(out)
.endc
.end
"""


class Refused(RuntimeError):
    pass


def good_text():
    lines = [" v-sweep         v(out)         "]
    lines += [f" {step:.8e}  {0.75 * step:.8e} " for step in np.arange(5) * 0.25]
    return "\n".join(lines) + "\n"


def widen(text, row):
    lines = text.splitlines(keepends=True)
    lines[row] = lines[row].rstrip() + b" 1.0\n"
    return b"".join(lines)


def test_good_table_parses(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(good_text())
    data = spice.read_table(path, 2, HEADER)
    assert data.shape == (5, 2)
    assert data[:, 1] == pytest.approx(0.75 * data[:, 0])


@pytest.mark.parametrize("name, damage, says", [
    ("missing", None, "no output file"),
    ("empty", lambda text: b"", "empty output file"),
    ("blank", lambda text: b"\n \n", "empty output file"),
    ("truncated", lambda text: text[:-6], "ends mid-line"),
    ("garbled bytes", lambda text: text[:60] + b"\x00\xff\xfe" + text[63:], "not plain text"),
    ("garbled number", lambda text: text.replace(b"5.00000000e-01", b"5.0x000000e-01", 1), "cannot read line 4"),
    ("underscored number", lambda text: text.replace(b"5.00000000e-01", b"5.000_0000e-01", 1), "cannot read line 4"),
    ("not a number", lambda text: text.replace(b"5.00000000e-01", b"nan", 1), "line 4 .* 2 finite numbers"),
    ("wrong width", lambda text: widen(text, 2), "line 3 .* 2 finite numbers"),
    ("blank row", lambda text: text + b"\n", "line 7 .* 2 finite numbers"),
    ("wrong header", lambda text: text.replace(b"v(out)", b"v(in)", 1), "has header"),
])
def test_bad_table_raises(tmp_path, name, damage, says):
    path = tmp_path / "table.txt"
    if damage:
        path.write_bytes(damage(good_text().encode()))
    print(f"reading a {name} table")
    with pytest.raises(SpiceError, match=says):
        spice.read_table(path, 2, HEADER)


def test_caller_error_class(tmp_path):
    with pytest.raises(Refused, match="no output file"):
        spice.read_table(tmp_path / "none.txt", 2, raises=Refused)


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.kit_library()


def test_made_up_corner_is_not_in_the_kit():
    corners = spice.kit_corners(spice.kit_library())
    print(f"kit corners: {' '.join(sorted(corners))}")
    assert "tt" in corners
    assert "nokit" not in corners


@pytest.mark.parametrize("script, says", [
    ("echo 'Error: no such vector v(out)'", "ngspice failed.*no such vector"),
    ("exit 3", "exit status 3"),
])
def test_failed_run_raises(tmp_path, script, says):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\n" + script + "\n")
    fake.chmod(0o755)
    (tmp_path / "run").mkdir()
    with pytest.raises(Refused, match=says):
        spice.run(tmp_path / "run", "deck.sp", "divider.txt", 60, str(fake), raises=Refused)


def test_rc_divider_runs(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    print("running the RC divider at DC")
    output = spice.run(tmp_path, "divider.sp", "divider.txt", 60)
    data = spice.read_table(output, 2, HEADER)
    print(data)
    assert (tmp_path / spice.LOG).is_file()
    assert data[:, 0] == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0])
    assert data[:, 1] == pytest.approx(0.75 * data[:, 0], abs=1e-9)
