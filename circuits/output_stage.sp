* Cascoded output stage

.subckt output_stage g2 drn vb2 vcas pd vdd vss

* vdd only biases M3's deep n-well. With PD high VCAS falls to 0 V, so a well on
* VCAS would forward-bias the isolated p-well junction whenever mid sits above it.

* Gate resistor Rg2, six 101 ohm strips in parallel (about 17 ohm).
* Each strip is 0.51 um long because Magic trims 0.08 um from both ends of a drawn body.
* Sets the stage's input Q and keeps K above 1 at low frequency.
xrg1 g2 g2i vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrg2 g2 g2i vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrg3 g2 g2i vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrg4 g2 g2i vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrg5 g2 g2i vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrg6 g2 g2i vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* M2, 100 fingers of 4 um for a 50 mA peak, idling near 5.5 mA (100:6 to the replica),
* low enough in class AB that the gain expands a little before it compresses
xm2 mid g2i vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=100
+ ad=58 as=59.16 pd=429 ps=437.58

* M3 cascode, 100 fingers of M2's geometry, keeps M2's drain near 0.7 V and splits the drain swing.
* Its body is tied to its source in a deep n-well, so with M2 cut off the source
* follows VCAS - Vth without body effect and M3 stays under 1.8 V at 1.9 V.
xm3 drn vcas mid mid sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=72
+ ad=41.76 as=42.92 pd=308.88 ps=317.46
* 28 of M3's 100 fingers are low-Vt, at the left end of its row under lvtn.
* With M2 cut off, mid charges up to VCAS less the lowest threshold, so they lift
* mid by 35 mV and take as much off M3's peak Vds at ss, -40 C with low passives.
* They carry little of the on-current, so the knee and PAE hardly move. All 100
* low-Vt would win 100 mV but cost 0.4 points of PAE at ff_hot_phigh. They add
* about 0.1 uA of leakage at ff, 85 C and 1.9 V with mid held at 0 V.
xm3lvt drn vcas mid mid sky130_fd_pr__nfet_01v8_lvt l=0.15 w=112 nf=28
+ ad=16.24 as=17.4 pd=120.12 ps=128.7

* Drain snubber, 34 ohm in series with 0.2 pF.
* The drawn cascode has about 90 fF from drain to source, and with the trap inductor
* it closes a loop near 12 GHz. The snubber is 175 ohm there and 3.6 kohm at f0.
xrsn1 drn nsn vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrsn2 drn nsn vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrsn3 drn nsn vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xcsn nsn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Holds mid at ground in power-down. Without it mid floats to -0.08 V.
* L of 0.5 um keeps its pull through M3 to a few hundred uA while VCAS falls,
* and 1 um of width holds mid within 10 mV of ground as VCAS's fall couples in.
xmcm mid pd vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode gate bypassed by 5 pF (13 ohm at f0)
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* M2 replica, six fingers of M2's geometry at 56 uA each, diode connected on VB2.
* Drawn inside M2's array as three groups of two, one at its centre, each sharing
* its sources with M2. The count comes from the PAE budget of the design notes.
xmr2 vb2 vb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32

* Bias feed from VB2, about 2.2 kohm, so G2 needs no inductor return
xrfeed vb2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=1.2

* VB2 bypass, 1 pF, keeps RF off the replica gate
xcvb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends output_stage
