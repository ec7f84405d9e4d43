* Output match with 2f0 trap

.subckt output_match drn rfout vdd vss

* Drain choke
xlch vdd drn ind_q10 l=2.3n

* Series L-C trap at 4.74 GHz, below 2f0. The MIM corner moves it from 4.47 to
* 5.05 GHz, and H2 is worst at the low MIM corner, so the trap is centred low.
xltrap drn ntrap ind_q10 l=1n
xctrap ntrap vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6

* Low-pass T from 26.2 - j1.2 ohm at the drain to 50 ohm, from `make sizing`.
* The two MIMs hold the T's resistance to second order over the MIM corner.
* First inductor, takes up the reactance left at the drain
xl1 drn n1 ind_q10 l=1.7n
* Shunt MIM, sets the step from about 50 ohm down to the drain load
xcsh n1 vss sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35
* Second inductor, filters H2 to H5 at about 0.3 dB of loss
xl2 n1 n2 ind_q10 l=3.1n
* Series MIM and DC block, resonates the second inductor near f0
xcblk n2 rfout sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45

* Output shunt inductor, 15 nH.
* Terminates RFOUT below the band, where the small block alone leaves the port
* open and |delta| near 1 at 100 MHz.
xlout rfout vss ind_q10 l=15n

* Estimated wire loads, removed once the block is drawn
cw_n1 n1 vss 20f
.ends output_match
