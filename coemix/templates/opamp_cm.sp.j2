* op-amp common-mode loop gains
{% import "opamp_parts.sp.j2" as parts %}
{{ parts.kit(header, temp, vdd) }}
.include {{ opamp }}
.include {{ rf }}
{% for netlist in core %}
.include {{ netlist }}
{% endfor %}

{% for brk in loops %}
{{ parts.bias(unit, unit_length, bias_units, bias_volts, "ibias" ~ brk.name) }}
* {{ brk.about }}, broken in a copy of the op-amp: the loop side keeps its dc through the inductor
x{{ brk.name }} {{ brk.name }}p {{ brk.name }}n {{ brk.name }}op {{ brk.name }}on ibias{{ brk.name }} vdd vss {{ brk.name }}_out {{ brk.name }}_in {{ brk.cell }}
{{ parts.core(brk.name, brk.name ~ "p", brk.name ~ "n", vcm, lo, vbody) }}
{{ parts.feedback(brk.name, brk.name ~ "op", brk.name ~ "on", brk.name ~ "p", brk.name ~ "n", cf) }}
c{{ brk.name }}lp {{ brk.name }}op 0 1p
c{{ brk.name }}ln {{ brk.name }}on 0 1p
l{{ brk.name }} {{ brk.name }}_out {{ brk.name }}_in 1e9
c{{ brk.name }} {{ brk.name }}_in {{ brk.name }}_x 1
v{{ brk.name }} {{ brk.name }}_x 0 dc 0 ac 1

{% endfor %}
.control
set num_threads=1
ac dec 50 100 300meg
{% for brk in loops %}
let t{{ brk.name }} = -v({{ brk.name }}_out) / v({{ brk.name }}_in)
let t{{ brk.name }}db = db(t{{ brk.name }})
let t{{ brk.name }}ph = 180 / pi * ph(t{{ brk.name }})
meas ac {{ brk.name }}_t0_db find t{{ brk.name }}db at=100
meas ac {{ brk.name }}_fu_hz when t{{ brk.name }}db=0 fall=1
meas ac {{ brk.name }}_phase_deg find t{{ brk.name }}ph when t{{ brk.name }}db=0 fall=1
{% endfor %}
.endc
.end
