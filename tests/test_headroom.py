# Headroom budget tests
import os
import tempfile

import pytest

from coemix.model import headroom
from coemix.model.headroom import POINTS, Branch, Candidate, HeadroomError, OutOfRange, Point

TT = Point("tt", 27.0, 0.60)

# write a table on the 1 mV grid up to 0.6 V, starting at 1 nA and rising 1 nA per mV
RAMP = ("awk 'BEGIN { print \" v-sweep current\"; "
        "for (i = 0; i <= 600; i++) printf \" %.8e %.8e\\n\", i * 0.001, (i + 1) * 1e-9 }' > current.txt")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    library = tmp_path / "pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* empty kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    # keep the failed runs' folders inside the test's own folder
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))


def fixed(value):
    return lambda *term: value


# Margins

@pytest.mark.parametrize("spare, fits", [(0.001, True), (-0.001, False)])
def test_margin_just_fits_or_misses(spare, fits):
    gate = TT.vdd - 2 * TT.four_phi_t - 0.05 - spare
    branch = Branch("X1", "stack", (("vds",), ("vgs", "n", 1, 20, 2e-6), ("volts", 0.05, "drop"), ("vds",)), "vdd")
    value = headroom.margin(branch, TT, measure=fixed(gate))
    print(f"margin {1e3 * value:+.3f} mV with a gate of {1e3 * gate:.3f} mV")
    assert value == pytest.approx(spare, abs=1e-12)
    assert (headroom.fits_text({TT: value}, [TT]) == "yes") == fits


def test_available_levels():
    assert headroom.margin(Branch("X1", "none", (), "vref"), TT) == pytest.approx(0.27)
    assert headroom.margin(Branch("X1", "none", (), "vdd-vref"), TT) == pytest.approx(0.33)
    with pytest.raises(HeadroomError, match="unknown available voltage"):
        headroom.margin(Branch("X1", "none", (), "vss"), TT)


def test_four_phi_t():
    assert TT.four_phi_t == pytest.approx(4 * 8.617e-5 * 300.15)


@pytest.mark.parametrize("first, second", [(-0.002, -0.001), (-0.001, -0.002)])
def test_fits_lists_every_failing_point(first, second):
    margins = {point: 0.01 for point in reversed(POINTS)}
    margins[POINTS[2]], margins[POINTS[5]] = first, second
    assert headroom.fits_text(margins) == "no at ss 0C 0.57V, ff 85C 0.63V"


def test_body_vref_resolves():
    assert headroom.body_voltage("vref", Point("ss", 0.0, 0.57)) == pytest.approx(0.2565)
    assert headroom.body_voltage(None, TT) is None
    assert headroom.body_voltage(0.1, TT) == 0.1
    with pytest.raises(HeadroomError, match="unknown body"):
        headroom.body_voltage("vss", TT)

    seen = []
    branch = Branch("X1", "replica", (("vgs", "p", 0.5, 20, 1e-6, "vref"),), "vdd")
    headroom.margin(branch, TT, measure=lambda *term: seen.append(term) or 0.3)
    assert seen == [("p", 0.5, 20, 1e-6, TT, "vref")]


# Fake ngspice

@pytest.mark.parametrize("body, says", [
    ("exit 0", "no output file"),
    (": > current.txt", "empty output file"),
    ("echo ' v-sweep current' > current.txt; echo ' 0.0 1.0e-9 garbage' >> current.txt", "cannot read line 2"),
    (RAMP + "; exit 1", "ngspice failed"),
    (RAMP + "; sed -i 300q current.txt", "has 299 rows, not 601"),
])
def test_bad_run_raises(fake_kit, fake_ngspice, body, says):
    ngspice = fake_ngspice(body)
    with pytest.raises(HeadroomError, match=says):
        headroom.gate_voltage("n", 1, 20, 1e-7, TT, ngspice=ngspice)


def test_ramp_interpolates(fake_kit, fake_ngspice):
    ngspice = fake_ngspice(RAMP)
    assert headroom.gate_voltage("n", 1, 20, 0.3005e-6, TT, ngspice=ngspice) == pytest.approx(0.2995)


@pytest.mark.parametrize("current, says", [(1e-6, "short of"), (1e-12, "already carries")])
def test_current_out_of_reach_raises(fake_kit, fake_ngspice, current, says):
    ngspice = fake_ngspice(RAMP)
    with pytest.raises(HeadroomError, match=says) as caught:
        headroom.gate_voltage("n", 1, 20, current, TT, ngspice=ngspice)
    assert isinstance(caught.value, OutOfRange) == (says == "short of")


def test_out_of_reach_is_a_miss_in_the_table():
    def measure(*term):
        raise OutOfRange("short", 0.57)

    candidate = Candidate("X", "test", (Branch("X1", "gate", (("vgs", "n", 1, 20, 2e-6),), "vref"),))
    table = headroom.candidate_table(candidate, [TT], measure)
    print(table)
    assert "<-300" in table and "no at tt 27C 0.60V" in table


def test_missing_ngspice_raises(fake_kit, tmp_path):
    with pytest.raises(HeadroomError, match="did not run"):
        headroom.gate_voltage("n", 1, 20, 1e-6, TT, ngspice=str(tmp_path / "none"))


# Real kit

@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the sky130A kit under $PDK_ROOT")
def test_real_nfet_at_tt():
    print("measuring n L=1 W/L=20 1uA at tt 27C 0.60V")
    value = headroom.gate_voltage("n", 1, 20, 1e-6, TT)
    print(f"|V_GS| = {1e3 * value:.1f} mV")
    assert 0.40 < value < 0.50
