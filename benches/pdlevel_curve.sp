fairload supply current against the PD level
.include circuits/fairload.sp

* Supply
vdd vdd 0 {vdd}

* PD stepped down from VDD by 0.1 V every 200 ns, from the parked state
vpd pd 0 pwl(0 {vdd} 200n {vdd} 201n {vdd-0.1} 400n {vdd-0.1} 401n {vdd-0.2}
+ 600n {vdd-0.2} 601n {vdd-0.3} 800n {vdd-0.3} 801n {vdd-0.4} 1000n {vdd-0.4}
+ 1001n {vdd-0.5} 1200n {vdd-0.5} 1201n {vdd-0.6} 1400n {vdd-0.6} 1401n {vdd-0.7}
+ 1600n {vdd-0.7} 1601n {vdd-0.8} 1800n {vdd-0.8} 1801n {vdd-0.9} 2000n {vdd-0.9}
+ 2001n {vdd-1.0} 2200n {vdd-1.0} 2201n {vdd-1.1} 2400n {vdd-1.1} 2401n {vdd-1.2}
+ 2600n {vdd-1.2} 2601n {vdd-1.3} 2800n {vdd-1.3} 2801n {vdd-1.4} 3000n {vdd-1.4}
+ 3001n {vdd-1.5} 3200n {vdd-1.5} 3201n {vdd-1.6} 3400n {vdd-1.6} 3401n {vdd-1.7}
+ 3600n {vdd-1.7} 3601n {vdd-1.8} 3800n {vdd-1.8} 3801n {vdd-1.9} 4000n {vdd-1.9})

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
save vdd#branch vpd#branch virefsup#branch pd
tran 0.5n 4000n 0 0.5n
write pdlevel_curve.raw

* Supply and PD pin currents over the last 50 ns of each level, positive into the pin
let level = 0
while level < 20
  let t0 = (200*level + 150)*1e-9
  let t1 = (200*level + 199)*1e-9
  meas tran vpd_avg avg v(pd) from=$&t0 to=$&t1
  meas tran ivdd_avg avg i(vdd) from=$&t0 to=$&t1
  meas tran ipd_avg avg i(vpd) from=$&t0 to=$&t1
  let ivdd_ua = -ivdd_avg*1e6
  let ipd_ua = -ipd_avg*1e6
  echo "pd_v_$&level = $&vpd_avg"
  echo "ivdd_ua_$&level = $&ivdd_ua"
  echo "ipd_ua_$&level = $&ipd_ua"
  let level = level + 1
end
.endc
.end
