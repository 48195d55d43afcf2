* core mixing bench
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
.lib {{ library }} {{ corner }}
.temp {{ temp }}
.options reltol=1e-4

* supply, ground and body
vsupply vdd 0 {{ vdd }}
vground vss 0 0
vbody vbody 0 {{ vb }}

* rf pair into the core's own R_S
vrfp rf_p 0 sin({{ vcm }} {{ rf }} {{ f_rf }})
vrfn rf_n 0 sin({{ vcm }} -{{ rf }} {{ f_rf }})

* lo pair on the gates
vlop lo_p 0 sin({{ vcm }} {{ lo }} {{ f_lo }})
vlon lo_n 0 sin({{ vcm }} -{{ lo }} {{ f_lo }})

* ideal virtual grounds
vvp vp 0 {{ vv }}
vvn vn 0 {{ vv }}

xcore rf_p rf_n vp vn lo_p lo_n vbody vdd vss {{ cell }}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
linearize
wrdata {{ output }} i(vvp) i(vvn)
.endc
.end
