* Bias generator

.subckt bias_gen iref pd vb1 vb2 vcas vdd vss

* The clamps and the copy switches take their gates straight from PD, so the PD
* pin draws no current while it is held high. In power-down they then have the
* full supply across their gate oxide (1.9 V at 1.9 V), as M1 and M3 do.

* Reference diode
* 4 um by 2 um: a long, strongly inverted pair keeps the 1:1 copy within
* about 1 %, and its 130 fF leaves the host's 1 pF the larger load on IREF
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS mirror input
* Same device as the reference, sinks 50 uA
xmn3 nsink iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Gate on VDD keeps the sink's drain near 1.4 V in power-down
xmn4 pgate vdd nsink vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Holds the sink's drain at release. Alone, it floats in power-down and the sink's
* gate charge lifts it to 2.4 V as IREF rises.
xcnsink nsink vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* PMOS mirror, 3 um by 1 um fingers at 12.5 uA each.
* L of 1 um halves the copies' spread against 0.5 um and keeps 0.4 pF on PGATE.
xmp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=12 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74

* Output stage copy
* 27 fingers, 337.5 uA, 56 uA for each of the six M2 replica fingers
xmp4 psrc2 pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=81 nf=27
+ ad=12.18 as=12.18 pd=92.12 ps=92.12
* Wide enough that XMP4 stays saturated at 1.7 V
xmp5 vb2 pd psrc2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=4
+ ad=2.61 as=3.915 pd=19.16 ps=28.74

* Driver copy
* Twelve fingers, 150 uA, 50 uA for each of the three M1 replica fingers
xmp2 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=36 nf=12
+ ad=5.22 as=6.09 pd=39.48 ps=46.06
xmp3 vb1 pd psrc vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* Driver reference
* Three fingers of M1's geometry at M1's density, so that M1 tracks it in length,
* DIBL and temperature. The bias current row allows no more copy current, and
* the driver's spread that results is in the design notes.
xmr1 vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3
+ ad=1.16 as=1.16 pd=9.16 ps=9.16

* Cascode gate divider
* Header, fully on with its gate at 0.125 VDD
xmh1 top hgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* 1.28 kohm, sets 0.915 VDD together with both switches. VCAS is set this high, near
* the vcas_level row's 0.92, because mid follows it and M3's peak Vds falls with it.
xrtop top hsrc vss sky130_fd_pr__res_high_po w=1.41 l=4.35
* Second switch, wide, with bulk on source, so it never limits the charge of the
* 5 pF bypass. Its gate follows the header's. On PD, its fast fall coupled HSRC and
* TOP below ground at release while the header was still off (2.2 V on XMH1).
xmh2 vcas hgate hsrc hsrc sky130_fd_pr__pfet_01v8 l=0.15 w=80 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
* DC path for TOP and HSRC with both switches off, 15 kohm across the header.
* Without it the header's gate edge couples them to 1.97 V in power-down. Tied to
* VCAS instead, they sit at ground in power-down and the release edge couples
* them to -0.37 V, which puts 2.24 V on the header. Drawn in the vdd well.
xrpark vdd top vdd sky130_fd_pr__res_high_po w=0.35 l=15

* Eight 1.88 kohm strips, 1.4 kohm Thevenin (7 ns with 5 pF)
xrb1 vcas rb1 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=7
xrb8 rb7 vss vss sky130_fd_pr__res_high_po w=1.41 l=7

* Header gate level
* 175 k over 25 k to PD: 0.125 VDD when running, VDD with no current in power-down.
* Drives both switches of the divider, and keeps 1.66 V on the header at 1.9 V.
xrh1 vdd hgate vss sky130_fd_pr__res_high_po w=0.35 l=175
xrh2 hgate pd vss sky130_fd_pr__res_high_po w=0.35 l=25

* Clamps
* Holds VB1 to ground against the 4 pF bypass
xmc1 vb1 pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* Sinks the host's reference, so the mirror carries no current
xmc2 iref pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* Holds VB2 and G2 to ground
xmc4 vb2 pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* Holds VCAS at ground once it is down, and is weak on purpose.
* VCAS must fall after G2, so that M3 stays on while M2's current dies, and the
* bypass drains mainly through the divider's 15 kohm (75 ns with 5 pF).
* Its drain is on rb1, not on VCAS, because VCAS carries the RF ripple that M3's
* gate-drain capacitance couples onto it, and at 1.9 V its peak was within 40 mV of 1.8 V.
xmc3 rb1 pd vss vss sky130_fd_pr__nfet_01v8 l=3 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_gen
