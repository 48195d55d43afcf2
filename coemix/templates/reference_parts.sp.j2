{# shared pieces of the reference benches #}
{% macro fet(name, f, drain, gate, source, body) %}
X{{ name }}_{{ f.index }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ f.model }} w={{ f.w }} l={{ f.l }} ad={{ "%.4g" | format(f.area) }} as={{ "%.4g" | format(f.area) }} pd={{ "%.4g" | format(f.perimeter) }} ps={{ "%.4g" | format(f.perimeter) }}
{% endmacro %}

{% macro load(fingers, net="ibias") %}
* the op-amp's bias diode mb, finger for finger, as the load of iopamp
{% for f in fingers %}
{{ fet("mb", f, net, net, "vss", "vss") | trim }}
{% endfor %}
{% endmacro %}

{% macro outputs(cell, vtune, extra="") %}
vio iopamp ibias 0
vtune itune 0 {{ vtune }}
xref iopamp itune vdd vss {{ extra }}{{ cell }}
{% endmacro %}
