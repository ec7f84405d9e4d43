* Output match with 2f0 trap

.subckt output_match drn rfout vdd vss

* Drain choke, resonates the drain and trap capacitance at f0
xlch vdd drn ind_q10 l=2.3n

* Series L-C trap at 4.88 GHz
xltrap drn ntrap ind_q10 l=1n
xctrap ntrap vss sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9

* Series L, shunt C and series C from about 26 ohm to 50 ohm.
* The series C, also the DC block, raises the load as the MIM corner rises while the
* shunt C lowers it, so the drain sees about 26 ohm at every MIM corner.
xl1 drn n1 ind_q10 l=2.5n
xcsh n1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcblk n1 rfout sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Output shunt inductor, 15 nH.
* Terminates RFOUT below the band, where the small block alone leaves the port
* open and |delta| near 1 at 100 MHz.
xlout rfout vss ind_q10 l=15n

* Estimated wire loads, removed once the block is drawn
cw_n1 n1 vss 20f
.ends output_match
