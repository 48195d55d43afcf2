* reference operating point
{% import "opamp_parts.sp.j2" as parts %}
{% import "reference_parts.sp.j2" as reference %}
{{ parts.kit(header, temp, vdd) }}
.include {{ netlist }}
{{ reference.load(load) }}
{{ reference.outputs(cell, vtune) }}

.control
set num_threads=1
op
print i(vio) i(vtune) i(vsupply) v(ibias)
{% for node in nodes %}
print v(xref.{{ node }})
{% endfor %}
{% for device in devices %}
print {{ device.probe }}[id] {{ device.probe }}[vds] {{ device.probe }}[vgs]
{% endfor %}
.endc
.end
