* reference loop transfer, broken at the gate and well of mp1
{% import "opamp_parts.sp.j2" as parts %}
{% import "reference_parts.sp.j2" as reference %}
{{ parts.kit(header, temp, vdd) }}
.include {{ netlist }}
{{ reference.load(load) }}
{{ reference.outputs(cell, vtune, "p brk ") }}
vbrk brk 0 0

.control
set num_threads=1
dc vbrk 0 {{ vdd }} {{ step }}
wrdata {{ output }} v(p)
.endc
.end
