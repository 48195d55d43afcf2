# Coemix

Coemix is a Python library of SKY130 analog layout primitives and of the blocks built from them. Each primitive is a parameterised cell with three outputs: a Jinja2 SPICE subcircuit for LVS, Magic Tcl that draws it, and its port list. The first block is the 0.6 V resistor-extended triode mixer of the paper A Very Low Voltage Mixer for Baseband Wireless Sensor Applications. A bootstrapped-switch sample-and-hold follows.

| Primitive | Status |
|---|---|
| cross-coupled MOS quad, common-centroid, with end dummies, optionally in an isolated p-well | built |
| guard ring (p-tap, or n-tap in its own n-well) | built |
| interdigitated res_xhigh_po array with end dummies | built |
| differential pair, current mirror | not built |

## Getting started

After a fresh clone, these two commands build and test everything:

    make          # every netlist and layout from source, into build/
    make check    # pytest, the geometric checks and every signoff run

You need Magic, netgen, ngspice and KLayout on the PATH, the sky130A kit under `$PDK_ROOT`, and Python 3.11 with the packages of `pyproject.toml` (`python3 -m pip install -e ".[test]"`). `.ci/run` installs the packages and runs both commands.

## Sign-off

Coemix needs the `signoff` command. It judges DRC, LVS, extraction, the specification rows and the planted faults of each configuration in `signoff/`:

    signoff run signoff/primitives.toml
    signoff run signoff/mixer.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures that are all listed in `signoff/pending`, each with its reason, and that list is printed at the end of every CI run. The files `signoff/*.limits.toml` are locked copies of the specification and are never edited.

## Layout

| Path | Contents |
|---|---|
| coemix/primitives/ | the quad, the resistor array and the guard ring |
| coemix/blocks/ | the mixer core (quad with R_S and R_G) |
| coemix/templates/ | Jinja2 SPICE templates and bench decks |
| coemix/cells.py | the reference cells that `signoff/primitives.toml` judges, sized from `build/mixer_params.json` |
| coemix/build.py | writes netlists and Tcl and runs Magic |
| coemix/model/equations.py, surface.py | equations (1) to (3) of the paper and the normalised surface |
| coemix/model/extract.py | the fit of the model to nfet_01v8 |
| coemix/model/sizing.py | the design point, written to `build/mixer_params.json` |
| coemix/benches/quad_mix.py, core_mix.py | mixing benches of the quad and the core with ideal virtual grounds |
| coemix/checks/model_check.py | the model against ngspice on the quad |
| coemix/checks/resistance.py | the reference resistors against a hand calculation |
| coemix/checks/layout_checks.py | common centroid, end dummies and ring closure on the GDS |
| coemix/checks/wire_lvs.py | the LVS that stands in for signoff on a cell with no device |
| build/benches/ | ngspice decks that signoff runs, rendered by `make` from coemix/templates with the design point |
| tests/ | pytest, with inputs in tests/cases and planted faults in tests/faults |
| doc/ | user guide pages, reports and the design review table |

`make` also runs the device fit and the sizing, which take about three minutes of ngspice runs, and `make check` runs the tests, the own checks (`layout-check`, `wire-lvs`, `res-check`, `model-table`, `worked-example`) and both sign-off configurations.

Note that the Python packages are the ones the specification names. KLayout's Python module comes from PyPI as `klayout`.
