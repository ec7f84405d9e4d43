fairload wake-up curves and pin currents
.include circuits/fairload.sp

* Supply
vdd vdd 0 {vdd}

* PD high for 300 ns, released with a 1 ns edge through 200 ohm
vpd pdin 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rpd pdin pd 200

* Host reference on its own supply
virefsup irefsup 0 {vdd}
iref irefsup iref 50u
rirefp irefsup iref 1meg
cirefp irefsup iref 1p

* Ports terminated, no RF
vp1 rfin 0 dc 0 portnum 1 z0 50
vp2 rfout 0 dc 0 portnum 2 z0 50

xdut rfin rfout vdd 0 pd iref fairload

.control
set num_threads=1
save vdd#branch vpd#branch virefsup#branch pd iref xdut.drn xdut.xmatch.xlch.mid
save @m.xdut.xdriver.xm1.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 800n 0 0.5n

* Output-stage current across the choke's series resistance
let rchoke = @r.xdut.xmatch.xlch.r1[resistance]
let iout = (v(xdut.xmatch.xlch.mid) - v(xdut.drn))/rchoke

* Driver current, read from M1 because the driver stays schematic
let idrv = @m.xdut.xdriver.xm1.msky130_fd_pr__nfet_01v8[id]

* Supply and pin currents, positive into the amplifier
let ivdd = -i(vdd)
let ipd_pin = -i(vpd)
let iref_pin = -i(virefsup)

* Write the curves
write wakeup_curve.raw iout idrv ivdd v(pd)

* Pin currents with PD high, before release
meas tran ipd_pin_pd avg ipd_pin from=200n to=290n
meas tran iref_pin_pd avg iref_pin from=200n to=290n
meas tran viref_pd avg v(iref) from=200n to=290n
meas tran ivdd_pd avg ivdd from=200n to=290n

* Pin currents with PD low, settled
meas tran ipd_pin_on avg ipd_pin from=750n to=800n
meas tran iref_pin_on avg iref_pin from=750n to=800n
meas tran viref_on avg v(iref) from=750n to=800n
meas tran ivdd_on avg ivdd from=750n to=800n

* Scale to the figures' units
let ipd_pin_pd_ua = ipd_pin_pd*1e6
let ipd_pin_on_ua = ipd_pin_on*1e6
let iref_pin_pd_ua = iref_pin_pd*1e6
let iref_pin_on_ua = iref_pin_on*1e6
let viref_pd_v = viref_pd
let viref_on_v = viref_on
let ivdd_pd_ua = ivdd_pd*1e6
let ivdd_on_ma = ivdd_on*1e3

echo "ipd_pin_pd_ua = $&ipd_pin_pd_ua"
echo "ipd_pin_on_ua = $&ipd_pin_on_ua"
echo "iref_pin_pd_ua = $&iref_pin_pd_ua"
echo "iref_pin_on_ua = $&iref_pin_on_ua"
echo "viref_pd_v = $&viref_pd_v"
echo "viref_on_v = $&viref_on_v"
echo "ivdd_pd_ua = $&ivdd_pd_ua"
echo "ivdd_on_ma = $&ivdd_on_ma"
.endc
.end
