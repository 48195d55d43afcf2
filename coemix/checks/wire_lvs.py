# Wiring-cell LVS
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ..build import magic_rc
from ..cells import REFERENCE

SCRIPT = """gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ puts "NO CELL {cell}"; quit -noprompt }}
load {cell}
extract do local
extract all
ext2spice lvs
ext2spice -o {out}
puts "EXTRACTED"
quit -noprompt
"""


class WireLvsError(Exception):
    pass


def parse(text, cell):
    """Ports and element lines of one extracted subcircuit."""
    ports, elements, inside, ended = None, [], False, False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise WireLvsError(f"unexpected subcircuit line: {line}")
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            if not inside:
                raise WireLvsError(".ends without .subckt")
            inside, ended = False, True
        elif inside and re.match(r"^[a-zA-Z]", words[0]):
            elements.append(line)
        else:
            raise WireLvsError(f"unparsed line: {line}")
    if ports is None or not ended:
        raise WireLvsError(f"no complete subcircuit {cell} in the extracted netlist")
    return ports, elements


def nodes(ext):
    """Names of the electrical nodes in a Magic .ext file."""
    return [line.split('"')[1] for line in ext.splitlines() if line.startswith(("node ", "substrate "))]


def compare(extracted, ext, expected_ports, cell):
    """Messages for every difference; an empty list is a match."""
    ports, elements = parse(extracted, cell)
    problems = []
    extra = sorted(set(nodes(ext)) - set(expected_ports))
    if extra:
        problems.append(f"nets that are no port: {' '.join(extra)}")
    if sorted(ports) != sorted(expected_ports):
        problems.append(f"ports {' '.join(ports)} differ from the schematic's {' '.join(expected_ports)}")
    if len(set(ports)) != len(ports):
        problems.append("a port appears twice")
    for line in elements:
        problems.append(f"element in a wiring cell: {line}")
    return problems


def extract(gds, cell):
    gds = Path(gds).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise WireLvsError(f"no layout at {gds}")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / f"{cell}.spice"
        script = Path(folder) / "extract.tcl"
        script.write_text(SCRIPT.format(gds=gds, cell=cell, out=out))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(script)],
                                cwd=folder, capture_output=True, text=True, timeout=300)
        if "EXTRACTED" not in result.stdout or not out.is_file():
            raise WireLvsError(f"Magic did not extract {cell} from {gds}")
        ext = Path(folder) / f"{cell}.ext"
        if not ext.is_file():
            raise WireLvsError(f"Magic wrote no {ext.name}")
        return out.read_text(), ext.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="LVS of a cell that holds only wiring")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path)
    args = parser.parse_args(argv)
    if args.cell not in REFERENCE:
        parser.error(f"unknown cell {args.cell}")
    gds = args.gds or Path("build/gds") / f"{args.cell}.gds"
    try:
        problems = compare(*extract(gds, args.cell), REFERENCE[args.cell].ports(), args.cell)
    except (WireLvsError, subprocess.TimeoutExpired) as error:
        print(f"FAIL {args.cell} wire_lvs: {error}")
        return 1
    for problem in problems:
        print(f"FAIL {args.cell} wire_lvs: {problem}")
    if problems:
        return 1
    print(f"PASS {args.cell} wire_lvs: ports {' '.join(REFERENCE[args.cell].ports())} and no devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
