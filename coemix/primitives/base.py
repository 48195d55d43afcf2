# Primitive base
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


class Primitive:
    """A parameterised cell with an LVS netlist, Magic Tcl and a port list."""
    name = "primitive"
    template = None

    def ports(self):
        raise NotImplementedError

    def layout(self):
        raise NotImplementedError

    def context(self):
        raise NotImplementedError

    def netlist(self):
        return environment.get_template(self.template).render(**self.context())

    def tcl(self):
        return self.layout().tcl(self.name, self.ports())
