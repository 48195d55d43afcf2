* quad tuning range at the LO common mode
xdut cp cn vp vn lop lon vbody vdd vss coemix_quad
vsupply vdd 0 {vdd}
vground vss 0 0
vlop lop 0 {vdd/2}
vlon lon 0 {vdd/2}
vvp vp 0 0.2
vvn vn 0 0.2
vcp cp 0 0.03
vcn cn 0 0.03
vbody vbody 0 0
.control
set num_threads=1

* target C-node conductance 2 g0 = G / k at the design point, with ln k = 1.9 for the 0.4 Vp LO
let rs = {{ rs_ohms }}
let rg = {{ rg_ohms }}
let target = (1/rs + 1/rg) / exp(1.9)

* C-node conductance with the body at each end of the loop's range
alter vbody dc = 0
dc vcp 0.025 0.035 0.005
alter vbody dc = 0.45
dc vcp 0.025 0.035 0.005
let low = (dc1.i(vcp)[0] - dc1.i(vcp)[2]) / 0.01
let high = (dc2.i(vcp)[0] - dc2.i(vcp)[2]) / 0.01

let tune_low = low / target
let tune_high = high / target
let gc_low_us = low * 1e6
let gc_high_us = high * 1e6
echo "tune_low = $&tune_low"
echo "tune_high = $&tune_high"
echo "gc_low_us = $&gc_low_us"
echo "gc_high_us = $&gc_high_us"
.endc
.end
