fairload power-down and wake-up
.include circuits/fairload.sp

* Supply
vdd vdd 0 {vdd}

* PD high for 300 ns at its lowest legal level, VDD - 0.2 V, where the
* header leaks most, then released with a 1 ns edge through 200 ohm
vpd pdin 0 pwl(0 {vdd-0.2} 300n {vdd-0.2} 301n 0)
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
save vdd virefsup#branch vdd#branch vpd#branch xdut.drn xdut.xmatch.xlch.mid xdut.vb2 xdut.g2 pd
save @m.xdut.xdriver.xm1.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 800n 0 0.5n

* Power-down currents before release
meas tran ivdd_pd avg i(vdd) from=200n to=290n
meas tran iiref_pd avg i(virefsup) from=200n to=290n
let ipd_ua = -ivdd_pd*1e6
let iref_pd_ua = -iiref_pd*1e6

* PD pin current from the host's PD driver, and the pins that the host supplies.
* Magnitudes add, so that a current leaving one pin never cancels another.
meas tran ipdpin_pd avg i(vpd) from=200n to=290n
let pdpin_pd_ua = -ipdpin_pd*1e6
let ipins_ua = abs(ipd_ua) + abs(pdpin_pd_ua)

* Output-stage current across the choke's series resistance
let rchoke = @r.xdut.xmatch.xlch.r1[resistance]
echo "wakeup: choke series resistance $&rchoke ohm"
let iout = (v(xdut.xmatch.xlch.mid) - v(xdut.drn))/rchoke
meas tran iout_final avg iout from=750n to=800n
meas tran iout_max max iout from=300n to=800n
let iout_ma = iout_final*1e3
let overshoot_pct = 100*(iout_max - iout_final)/iout_final

* Settling to within 5 % of final, from the PD midpoint
meas tran vsupply avg v(vdd) from=0 to=100n
let pd_half = vsupply/2
meas tran trelease when v(pd)=$&pd_half fall=1
let error_frac = abs(iout - iout_final)/iout_final
meas tran tlast when error_frac=0.05 fall=last
let settle_ns = (tlast - trelease)*1e9

* Driver idle current, read from M1 itself because the driver stays schematic
meas tran idrv_final avg @m.xdut.xdriver.xm1.msky130_fd_pr__nfet_01v8[id] from=750n to=800n
let idrv_ma = idrv_final*1e3

* DC power with no drive, host reference included
meas tran ivdd_on avg i(vdd) from=750n to=800n
meas tran iiref_on avg i(virefsup) from=750n to=800n
let pdc_mw = -vsupply*(ivdd_on + iiref_on)*1e3

* VB2 charge from ground to 95 % of final
meas tran vb2_final avg v(xdut.vb2) from=750n to=800n
let vb2_mark = 0.95*vb2_final
meas tran tvb2 when v(xdut.vb2)=$&vb2_mark rise=1
let vb2_charge_ns = (tvb2 - trelease)*1e9

* Bias peaks after release
meas tran vb2_peak_v max v(xdut.vb2) from=300n to=800n
meas tran g2_peak_v max v(xdut.g2) from=300n to=800n

echo "ipd_ua = $&ipd_ua"
echo "iref_pd_ua = $&iref_pd_ua"
echo "pdpin_pd_ua = $&pdpin_pd_ua"
echo "ipins_ua = $&ipins_ua"
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "pdc_mw = $&pdc_mw"
echo "iout_ma = $&iout_ma"
echo "idrv_ma = $&idrv_ma"
echo "vb2_peak_v = $&vb2_peak_v"
echo "g2_peak_v = $&g2_peak_v"
echo "vb2_charge_ns = $&vb2_charge_ns"
.endc
.end
