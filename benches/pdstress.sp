fairload device voltages in power-down and at release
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

* Every node voltage is kept, because every MOS terminal is judged
tran 0.2n 600n 0 0.5n
write pdstress.raw
.endc
.end
