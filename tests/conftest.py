# Shared test fixtures
import pytest


@pytest.fixture
def fake_ngspice(tmp_path):
    """Make a stand-in ngspice in its own folder that runs the given shell body."""
    def make(body):
        folder = tmp_path / "fake_ngspice"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(0o755)
        return str(script)
    return make


@pytest.fixture
def replaced():
    """Copy a device, resistor or capacitor list with one entry's fields changed by position (f6=... sets field 6)."""
    def copy(entries, name, **changes):
        out = []
        for entry in entries:
            entry = list(entry)
            if entry[0] == name:
                for index, value in changes.items():
                    entry[int(index[1:])] = value
            out.append(tuple(entry))
        return out
    return copy
