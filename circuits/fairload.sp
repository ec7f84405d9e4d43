* fairload top level

.subckt fairload rfin rfout vdd vss pd iref
xinput rfin g1 vb1 vss input_match
xdriver g1 d1 vdd vss driver
xinter d1 g2 vss interstage
xout g2 drn vb2 vcas pd vdd vss output_stage
xmatch drn rfout vdd vss output_match
xbias iref pd vb1 vb2 vcas vdd vss bias_gen

* Estimated wire loads between blocks, kept because the top level is not drawn
cw_g1 g1 vss 20f
cw_d1 d1 vss 30f
cw_g2 g2 vss 30f
cw_drn drn vss 60f
cw_vb1 vb1 vss 30f
cw_vb2 vb2 vss 30f
cw_vcas vcas vss 30f
.ends fairload
