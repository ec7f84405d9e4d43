fairload model, driver stage
* Input match, driver and interstage from a 50 ohm source, loaded by the output stage
* with its match and 50 ohm. The blocks are wired here rather than through the top level,
* so the fit depends on the blocks alone.
.include model_inputs.spice
.include model_levels.spice

* Supplies of their own for each block's current, PD held low through a driver impedance
vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 200
virefsup irefsup 0 {vdd}
iref irefsup iref 50u
rirefp irefsup iref 1meg
cirefp irefsup iref 1p
vbias vddbias 0 {vdd}
xbias iref pd vb1 vb2 vcas vddbias 0 bias_gen

* Source, a staircase from model_levels.spice in units of the EMF that reaches the
* output stage's G2 reference amplitude at the small-signal gain
.param drive_scale=1
bsource emf 0 v = drive_scale*v(envelope)*sin(2*pi*model_f0*time)
vsmall src emf dc 0 ac 1
rsource src rfin 50

* The stage
xinput rfin g1 vb1 0 input_match
vdriver vdddriver 0 {vdd}
xdriver g1 d1 vdddriver 0 driver
xinter d1 g2 0 interstage

* Its load
xout g2 drn vb2 vcas pd vdd 0 output_stage
xmatch drn rfout vdd 0 output_match
rload rfout 0 50

* Wire loads of the top level
cw_g1 g1 0 20f
cw_d1 d1 0 30f
cw_g2 g2 0 30f
cw_drn drn 0 60f
cw_vb1 vb1 0 30f
cw_vb2 vb2 0 30f
cw_vcas vcas 0 30f

.control
set num_threads=1

* Small-signal gain from the source EMF to G2
ac lin 1 $&model_f0 $&model_f0
let small = v(g2)
let small_re = real(small)
let small_im = imag(small)
echo "$&small_re $&small_im" > model_driver_ac.txt

* Scale the staircase to source volts
let scale = model_g2_ref/mag(small)
echo "$&scale" > model_driver_ref.txt
alterparam drive_scale = $&scale
reset

* Staircase
save v(g2) vdriver#branch vbias#branch virefsup#branch
tran 4p $&model_tstop 0 4p
write model_driver.raw v(g2) i(vdriver) i(vbias) i(virefsup)
.endc
.end
