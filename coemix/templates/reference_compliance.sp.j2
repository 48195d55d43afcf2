* reference output compliance into the op-amp's bias pin
{% import "opamp_parts.sp.j2" as parts %}
{% import "reference_parts.sp.j2" as reference %}
{{ parts.kit(header, temp, vdd) }}
.include {{ netlist }}
{{ reference.load(load) }}
{{ reference.outputs(cell, vtune) }}
* a second copy drives a swept source in place of the pin
vsweep sweep 0 0
vtunes itunes 0 {{ vtune }}
xrefs sweep itunes vdd vss {{ cell }}

.control
set num_threads=1
op
print i(vio) v(ibias)
dc vsweep 0 {{ vdd }} {{ step }}
wrdata {{ output }} i(vsweep)
.endc
.end
