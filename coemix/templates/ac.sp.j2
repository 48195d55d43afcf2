* mixer bandwidth with the gates at the LO peak
vsupply vdd 0 {vdd}
vground vss 0 0

* differential rf drive around mid-supply
vcm cm 0 {vdd/2}
vin in 0 dc 0 ac 1
erfp rf_p cm in 0 0.5
erfn rf_n cm in 0 -0.5

* gates held at the LO peak
vlop lo_p 0 {vdd/2+0.2}
vlon lo_n 0 {vdd/2-0.2}

xdut rf_p rf_n lo_p lo_n out_p out_n vdd vss coemix_mixer
clp out_p 0 1p
cln out_n 0 1p

.control
set num_threads=1
ac dec 100 1k 100meg
let response = db(v(out_p) - v(out_n))
meas ac flat find response at=10k
let edge = flat - 3
meas ac bw when response=$&edge fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
