* {{ name }}
.subckt {{ name }} {{ ports | join(" ") }}
{% for device, list in fingers.items() %}
{% for f in list %}
X{{ device }}_{{ f.index }} {{ f.drain }} {{ f.gate }} {{ f.source }} {{ f.body }} sky130_fd_pr__{{ f.model }} w={{ f.w }} l={{ f.l }} ad={{ "%.4g" | format(f.area) }} as={{ "%.4g" | format(f.area) }} pd={{ "%.4g" | format(f.perimeter) }} ps={{ "%.4g" | format(f.perimeter) }}
{% endfor %}
{% endfor %}
{% for name, a, b, units in resistors %}
{% for k in range(units) %}
XR{{ name }}_{{ k }} {{ a if k == 0 else name ~ "_" ~ k }} {{ b if k == units - 1 else name ~ "_" ~ (k + 1) }} vss sky130_fd_pr__{{ unit }} l={{ unit_length }}
{% endfor %}
{% endfor %}
{% for name, top, bottom, side in capacitors %}
XC{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__{{ mim }} w={{ side }} l={{ side }}
{% endfor %}
.ends {{ name }}
