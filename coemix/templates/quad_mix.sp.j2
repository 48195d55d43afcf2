* quad mixing bench
.include {{ netlist }}
.lib {{ library }} {{ corner }}
.temp {{ temp }}
.options reltol=1e-4

* supply, ground and body
vsupply vdd 0 {{ vdd }}
vground vss 0 0
vbody vbody 0 {{ vb }}

* rf pair through R_S, each C returned to ground through R_G
vrfp rfp 0 sin({{ vcm }} {{ rf }} {{ f_rf }})
vrfn rfn 0 sin({{ vcm }} -{{ rf }} {{ f_rf }})
rsp rfp cp {{ rs }}
rsn rfn cn {{ rs }}
rgp cp 0 {{ rg }}
rgn cn 0 {{ rg }}

* lo pair on the gates
vlop lop 0 sin({{ vcm }} {{ lo }} {{ f_lo }})
vlon lon 0 sin({{ vcm }} -{{ lo }} {{ f_lo }})

* ideal virtual grounds
vvp vp 0 {{ vv }}
vvn vn 0 {{ vv }}

xquad cp cn vp vn lop lon vbody vdd vss {{ cell }}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
linearize
wrdata {{ output }} i(vvp) i(vvn)
.endc
.end
