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
