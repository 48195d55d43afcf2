* reference hand check: source slope of mn2 and the resistor unit
{% import "reference_parts.sp.j2" as reference %}
{{ header }}
.temp {{ temp }}
vground vss 0 0
vgate gate 0 {{ gate }}
vdrain drain 0 {{ drain }}
vsource source 0 0
{% for f in fingers %}
{{ reference.fet("mn2", f, "drain", "gate", "source", "vss") | trim }}
{% endfor %}
* one resistor unit at the core's voltage per unit
vunit unit 0 {{ unit_volts }}
XRunit unit 0 vss sky130_fd_pr__{{ unit }} l={{ unit_length }}

.control
set num_threads=1
op
print i(vunit)
dc vsource 0 {{ stop }} {{ step }}
wrdata {{ output }} i(vdrain)
.endc
.end
