bias generator alone, loaded by the stages it biases
.include circuits/ind_q10.sp
.include circuits/input_match.sp
.include circuits/driver.sp
.include circuits/output_stage.sp
.include circuits/output_match.sp

* Supplies, the bias generator on its own source so its current can be read
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}

* PD high for 300 ns, released with a 1 ns edge through 200 ohm
vpd pdin 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rpd pdin pd 200

* Host reference on its own supply
virefsup irefsup 0 {vdd}
iref irefsup iref 50u
rirefp irefsup iref 1meg
cirefp irefsup iref 1p

* Loads: VB1 through the input match to the driver, VB2 and VCAS into the output stage
rin rfin 0 50
xinput rfin g1 vb1 0 input_match
xdriver g1 d1 vdd 0 driver
cd1 d1 0 1p
xout g2 drn vb2 vcas pd vdd 0 output_stage
xmatch drn rfout vdd 0 output_match
rload rfout 0 50

xdut iref pd vb1 vb2 vcas vddb 0 bias_gen

.control
set num_threads=1
save vbias#branch vpd#branch vb1 vb2 vcas vddb
tran 0.5n 700n 0 0.5n

* Clamp levels and bias current with PD high
meas tran vb1_pd avg v(vb1) from=200n to=290n
meas tran vb2_pd avg v(vb2) from=200n to=290n
meas tran vcas_pd avg v(vcas) from=200n to=290n
meas tran ibias_pd avg i(vbias) from=200n to=290n
meas tran ipdpin_pd avg i(vpd) from=200n to=290n
let clamp_mv = 1e3*max(max(abs(vb1_pd), abs(vb2_pd)), abs(vcas_pd))
let bias_pd_ua = -ibias_pd*1e6
let pdpin_pd_ua = -ipdpin_pd*1e6

* Levels and bias current running
meas tran vsupply avg v(vddb) from=650n to=700n
meas tran vb1_v avg v(vb1) from=650n to=700n
meas tran vb2_v avg v(vb2) from=650n to=700n
meas tran vcas_v avg v(vcas) from=650n to=700n
meas tran ibias avg i(vbias) from=650n to=700n
meas tran ipdpin avg i(vpd) from=650n to=700n
let vcas_ratio = vcas_v/vsupply
let bias_ua = -ibias*1e6
let pdpin_ua = -ipdpin*1e6

echo "clamp_mv = $&clamp_mv"
echo "bias_pd_ua = $&bias_pd_ua"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "vcas_ratio = $&vcas_ratio"
echo "bias_ua = $&bias_ua"
echo "pdpin_pd_ua = $&pdpin_pd_ua"
echo "pdpin_ua = $&pdpin_ua"
.endc
.end
