* reference hand check: source slope of mn2 and the resistor unit
{{ header }}
.temp {{ temp }}
vground vss 0 0
vgate gate 0 {{ gate }}
vdrain drain 0 {{ drain }}
vsource source 0 0
{% for f in fingers %}
Xmn2_{{ f.index }} drain gate source vss sky130_fd_pr__{{ f.model }} w={{ f.w }} l={{ f.l }} ad={{ "%.4g" | format(f.area) }} as={{ "%.4g" | format(f.area) }} pd={{ "%.4g" | format(f.perimeter) }} ps={{ "%.4g" | format(f.perimeter) }}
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
