fairload device voltages through power-down entered from the running state
.include circuits/fairload.sp
.param vamp=0 tassert=38n tpark=600n

* Supply
vdd vdd 0 {vdd}

* PD asserted from the running state with a 1 ns edge through 200 ohm,
* parked and released
vpd pdin 0 pwl(0 0 {tassert} 0 {tassert+1n} {vdd} {tassert+tpark} {vdd} {tassert+tpark+1n} 0)
rpd pdin pd 200

* Host reference on its own supply
virefsup irefsup 0 {vdd}
iref irefsup iref 50u
rirefp irefsup iref 1meg
cirefp irefsup iref 1p

* 50 ohm ports. The carrier starts at 2 ns on the settled bias and stops at
* the first zero crossing after the assertion, where a second source of the
* opposite sign cancels it exactly (90 whole cycles after its start).
vp1 rfsrc 0 dc 0 ac 1 portnum 1 z0 50 sin(0 {vamp} 2.44e9 2n)
vstop rfsrc rfin sin(0 {vamp} 2.44e9 {2n + 90/2.44e9})
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vdd 0 pd iref fairload

.control
set num_threads=1

* Spot drive of this corner, Pavs = 8 dBm - S21
sp lin 1 2.44e9 2.44e9
let s21_db = real(db(s_2_1))
let pavs_dbm = 8 - s21_db
let emf = sqrt(8*50*1e-3*10^(pavs_dbm/10))
echo "$&s21_db $&pavs_dbm $&emf" > pdstress_drive.txt

* Assertion with the carrier, at the drive bench's step
alterparam vamp = $&emf
reset
tran 4p 90n 34n 4p
write pdstress_carrier.raw

* Assertion, park and release with no carrier.
* Every node voltage is kept, because every MOS terminal is judged.
alterparam vamp = 0
reset
tran 0.2n 1000n 0 0.2n
write pdstress_idle.raw
.endc
.end
