* Input L-match

.subckt input_match rfin g1 vb1 vss

* Series MIM from RFIN, also the input DC block
xcin rfin g1 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* Shunt inductor to the bypassed VB1 node, so the gate bias arrives through it
xlsh g1 vb1 ind_q10 l=7.6n

* VB1 bypass, 4 pF, small so that the driver wakes within about 50 ns.
* Its 16 ohm at f0 is tuned out by the shunt inductor.
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* Estimated wire loads, removed once the block is drawn
cw_g1 g1 vss 20f
.ends input_match
