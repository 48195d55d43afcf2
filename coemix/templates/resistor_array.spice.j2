* {{ name }}
.subckt {{ name }} {{ ports | join(" ") }}
{% for u in units %}
XR{{ u.slot }} {{ u.bottom }} {{ u.top }} vss {{ model }} l={{ length }}
{% endfor %}
.ends {{ name }}
