output stage alone into its load line
.include circuits/ind_q10.sp
.include circuits/output_match.sp

* Supply
vdd vdd 0 {vdd}

* VB2 fed as bias_gen feeds it, 337.5 uA from a copy on its own supply
vbsup vbsup 0 {vdd}
ivb2 vbsup vb2 337.5u
rvb2 vbsup vb2 50k

* VCAS from a 1.35 kohm Thevenin source at 0.915 VDD, as the divider gives
vcasin vcasin 0 {0.915*vdd}
rcas vcasin vcas 1.35k

* G2 driven from 50 ohm through a DC block in place of the interstage
vg2 g2src 0 dc 0 ac 1
rg2src g2src g2ac 50
cg2 g2ac g2 10p

* 50 ohm load behind the output match
rload rfout 0 50

xdut g2 drn vb2 vcas 0 vdd 0 output_stage
xmatch drn rfout vdd 0 output_match

.control
set num_threads=1
save vdd#branch v(g2) v(rfout) v(vb2) v(vcas)

* Idle current from a settled transient, not an operating point
tran 1n 400n
meas tran ivdd avg i(vdd) from=350n to=400n
meas tran vb2_v avg v(vb2) from=350n to=400n
let idle_ma = -ivdd*1e3
echo "idle_ma = $&idle_ma"
echo "vb2_v = $&vb2_v"

* Transducer gain from the 50 ohm source EMF of 1 V to the load, 4 |V(rfout)|^2
ac lin 1 2.44e9 2.44e9
let gain = db(v(rfout)) + 20*log10(2)
let gain_db = real(gain)

echo "gain_db = $&gain_db"
.endc
.end
