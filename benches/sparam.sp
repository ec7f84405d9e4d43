fairload S-parameters
.include circuits/fairload.sp

* Supply, power-down held low through a driver impedance
vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 200

* Host reference on its own supply
virefsup irefsup 0 {vdd}
iref irefsup iref 50u
rirefp irefsup iref 1meg
cirefp irefsup iref 1p

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vdd 0 pd iref fairload

.control
set num_threads=1

* Gain and match in band
sp lin 9 2.40e9 2.48e9
let s11_band = db(s_1_1)
let s11_max_db = vecmax(s11_band)
let s21_band = db(s_2_1)
meas sp s21_db find s21_band at=2.44e9
echo "s21_db = $&s21_db"
echo "s11_max_db = $&s11_max_db"

* Stability from 0.1 to 10 GHz
sp dec 100 1e8 1e10
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(det))

echo "k_min = $&k_min"
echo "delta_max = $&delta_max"

* Stability above the band, where the cascode's drain-source capacitance and
* the trap inductor can close a loop near 12 GHz
sp dec 100 1e10 3e10
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2)/(2*mag(s_1_2*s_2_1))
let k_min_wide = vecmin(rollett)
let delta_max_wide = vecmax(mag(det))
echo "k_min_wide = $&k_min_wide"
echo "delta_max_wide = $&delta_max_wide"
.endc
.end
