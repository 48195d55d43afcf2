* reference start-up
{% import "reference_parts.sp.j2" as reference %}
{{ header }}
.temp {{ temp }}
* integrate with gear: the trapezoidal rule leaves a lasting ripple on the current of a source held at a fixed
* level, which read as a 1 % offset of itune after a start from p and x at vdd
.options method=gear
.include {{ netlist }}
{% if ramp %}
vsupply vdd 0 dc {{ vdd }} pwl(0 0 {{ ramp }} {{ vdd }})
{% else %}
vsupply vdd 0 dc {{ vdd }}
{% endif %}
vground vss 0 0
{{ reference.load(load) }}
{{ reference.outputs(cell, vtune) }}
{% for node, level in initial %}
.ic v(xref.{{ node }})={{ level }}
{% endfor %}

.control
set num_threads=1
op
print i(vio) i(vtune) {{ core }}[id]
save i(vio) i(vtune) {{ core }}[id]
tran {{ step }} {{ stop }} {{ "uic" if uic else "" }}
wrdata {{ output }} i(vio) i(vtune) {{ core }}[id]
.endc
.end
