* Common-source driver

.subckt driver g1 d1 vdd vss

* Gate resistor Rg1, two 101 ohm strips in parallel (about 50 ohm) for stability
xrg1 g1 g1i vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrg2 g1 g1i vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* M1, 65 fingers of 2 um, about 4 mA at tt from a 150 uA replica of three of its fingers,
* so its gain holds at full drive
xm1 d1 g1i vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=130 nf=65
+ ad=19.14 as=19.14 pd=151.14 ps=151.14

* Drain inductor, resonates the drain capacitance
xld d1 dfeed ind_q10 l=15n

* Damping resistor across the drain inductor, about 200 ohm, sets the gain and K
xrd d1 dfeed vss sky130_fd_pr__res_high_po w=5.73 l=2.3

* Dropping resistor, 101 ohm beside 640 ohm (87 ohm) plus the inductor's 23 ohm.
* Holds the drain near 1.3 V at 1.7 V for headroom, and M1 under 1.8 V at 1.9 V
* with low resistors.
xrdropa vdd dfeed vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrdropb vdd dfeed vss sky130_fd_pr__res_high_po w=5.73 l=10

* Feed decoupling, 10 pF
xcdeca dfeed vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdecb dfeed vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Estimated wire loads, removed once the block is drawn
cw_g1i g1i vss 20f
cw_d1 d1 vss 30f
.ends driver
