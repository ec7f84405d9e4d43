fairload model, output stage
* Output stage with its match into 50 ohm. The interstage and a 50 ohm source drive G2,
* so G2 sees about the same network at the harmonics as in the amplifier.
.include model_inputs.spice
.include model_levels.spice

* Supplies, the output stage's own through the choke, PD held low through a driver impedance
vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 200
virefsup irefsup 0 {vdd}
iref irefsup iref 50u
rirefp irefsup iref 1meg
cirefp irefsup iref 1p
xbias iref pd vb1 vb2 vcas vdd 0 bias_gen

* Source, a staircase from model_levels.spice in units of the G2 reference amplitude
.param g2_scale=1
bsource emf 0 v = g2_scale*v(envelope)*sin(2*pi*model_f0*time)
vsmall src emf dc 0 ac 1
rsource src d1 50
xinter d1 g2 0 interstage

* The stage
xout g2 drn vb2 vcas pd vdd 0 output_stage
voutput vddoutput 0 {vdd}
xmatch drn rfout vddoutput 0 output_match
rload rfout 0 50

* Wire loads of the top level
cw_d1 d1 0 30f
cw_g2 g2 0 30f
cw_drn drn 0 60f
cw_vb1 vb1 0 30f
cw_vb2 vb2 0 30f
cw_vcas vcas 0 30f

.control
set num_threads=1

* Small-signal gain from G2 to the output
ac lin 1 $&model_f0 $&model_f0
let small = v(rfout)/v(g2)
let small_re = real(small)
let small_im = imag(small)
echo "$&small_re $&small_im" > model_output_ac.txt

* Scale the staircase to the G2 amplitude that gives 8 dBm at the small-signal gain
let g2_ref = model_vout_ref/mag(small)
let scale = g2_ref/mag(v(g2))
echo "$&g2_ref" > model_output_ref.txt
alterparam g2_scale = $&scale
reset

* Staircase
save v(g2) v(rfout) voutput#branch
tran 4p $&model_tstop 0 4p
write model_output.raw v(g2) v(rfout) i(voutput)
.endc
.end
