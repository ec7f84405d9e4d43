* Interstage low-pass T

.subckt interstage d1 g2 vss

* DC block on the driver side, only 1.5 pF.
* G2 charges through the feed resistor at wake-up, and every picofarad here
* adds to that charge and to the kick when the driver drain settles.
xcblk d1 na sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Series arm toward the driver, also cancels the DC block
xl1 na nmid ind_q10 l=5.8n

* Shunt capacitor
xcsh nmid vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* Series arm toward G2, also resonates the output-stage gate as drawn and extracted
xl2 nmid g2 ind_q10 l=10n

* Estimated wire loads, removed once the block is drawn
cw_mid nmid vss 20f
.ends interstage
