fairload model, whole amplifier at the spot drive
* The transistors' own run that the model is compared with, through the top level
.include model_inputs.spice
.include model_top.spice
.include model_levels.spice

* Supply, power-down held low through a driver impedance
vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 200

* Host reference on its own supply
virefsup irefsup 0 {vdd}
iref irefsup iref 50u
rirefp irefsup iref 1meg
cirefp irefsup iref 1p

* 50 ohm ports, the staircase from model_levels.spice in units of the spot EMF
.param spot_emf=0
bsource emf 0 v = spot_emf*v(envelope)*sin(2*pi*model_f0*time)
vp1 rfin emf dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vdd 0 pd iref fairload

.control
set num_threads=1

* Small-signal S21, which sets the spot drive
sp lin 1 $&model_f0 $&model_f0
let s21_db = real(db(s_2_1))

* Source EMF for Pavs = 8 dBm - S21 into 50 ohm
let pavs_dbm = 8 - s21_db
let emf = sqrt(8*50*1e-3*10^(pavs_dbm/10))
echo "$&s21_db $&pavs_dbm $&emf" > model_spot.txt
alterparam spot_emf = $&emf
reset

* Spot drive first, then the extra levels
save v(rfout) vdd#branch virefsup#branch
tran 4p $&model_tstop 0 4p
write model_spot.raw v(rfout) i(vdd) i(virefsup)
.endc
.end
