# Kit library and ngspice runs
import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT = "sky130A"
LOG = "ngspice.log"

NUMBER = re.compile(r"[-+]?((\d+\.?\d*|\.\d+)(e[-+]?\d+)?|nan|inf(inity)?)", re.IGNORECASE)
ERROR = re.compile(r"^\s*error|\berror\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A kit, run or output file that gave no trustworthy numbers."""


# Kit

def kit_folder(kit=KIT, raises=SpiceError):
    """The kit's combined model folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise raises("PDK_ROOT is not set")
    return Path(root) / kit / "libs.tech/combined"


def kit_library(kit=KIT, raises=SpiceError):
    library = kit_folder(kit, raises) / "sky130.lib.spice"
    if not library.is_file():
        raise raises(f"no kit library at {library}")
    return library


def kit_corners(library):
    """Section names of the kit library, in lower case."""
    # keep two-word .lib lines, since the include lines carry a path as well
    names = set()
    for line in Path(library).read_text(errors="replace").splitlines():
        words = line.split(";", 1)[0].split()
        if len(words) == 2 and words[0].lower() == ".lib":
            names.add(words[1].lower())
    return names


# Runs

def run(folder, deck, output, timeout, ngspice="ngspice", raises=SpiceError):
    """Run one deck with ngspice -b in its folder and return the output path, raising on any sign of failure."""
    folder = Path(folder)

    # remove old files so that a silent ngspice cannot pass off a stale output
    for name in (output, LOG):
        (folder / name).unlink(missing_ok=True)

    try:
        result = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise raises(f"ngspice ran longer than {timeout} s in {folder}") from None
    except OSError as error:
        raise raises(f"ngspice did not run in {folder}: {error}") from None
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)

    # check the log too, because errors inside .control leave the exit status at 0
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise raises(f"ngspice failed in {folder}: {detail}")
    return folder / output


# Output files

def read_table(path, width, header=None, raises=SpiceError):
    """Rows of width finite numbers from a complete wrdata file, below its header when one is given."""
    path = Path(path)
    if not path.is_file():
        raise raises(f"no output file {path}")
    raw = path.read_bytes()
    if not raw.strip():
        raise raises(f"empty output file {path}")
    if not raw.endswith(b"\n"):
        raise raises(f"output file {path} ends mid-line")
    try:
        lines = raw.decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise raises(f"output file {path} is not plain text") from None

    # check the header
    start = 0
    if header is not None:
        if lines[0].split() != list(header):
            raise raises(f"output file {path} has header {lines[0].strip()!r}, not {' '.join(header)!r}")
        start = 1

    # check every row, blank ones included, for width finite numbers
    rows = []
    for number, line in enumerate(lines[start:], start + 1):
        words = line.split()
        if not all(NUMBER.fullmatch(word) for word in words):
            raise raises(f"cannot read line {number} of {path}: {line.strip()!r}")
        values = [float(word) for word in words]
        if len(values) != width or not all(np.isfinite(values)):
            raise raises(f"line {number} of {path} does not hold {width} finite numbers")
        rows.append(values)
    return np.array(rows, dtype=float).reshape(-1, width)
