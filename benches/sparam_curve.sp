fairload S-parameter curves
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
* No save line here, because ngspice runs no S-parameter analysis once
* anything is saved

* Sweep 0.1 to 10 GHz
sp dec 50 1e8 1e10
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2)/(2*mag(s_1_2*s_2_1))

* Write the curves, one frequency column and real-imaginary pairs
set wr_singlescale
set wr_vecnames
wrdata sparam_curve.txt s_1_1 s_2_1 s_1_2 s_2_2 rollett

* Print the figures
let s21_curve = db(s_2_1)
meas sp s21_db find s21_curve at=2.44e9
let k_min = vecmin(rollett)
echo "s21_db = $&s21_db"
echo "k_min = $&k_min"
.endc
.end
