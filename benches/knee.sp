Output stack knee at ss, VDD 1.7 V
* With the M2 gate set for a 50 mA peak at 1.7 V, vknee is the M3 drain voltage
* at which the stack current falls to 97 % of its value at 1.7 V, the edge of the
* region where the class-AB gain still holds. vknee_hard is the 90 % point.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

.param vdd=1.7

* Bus resistances of the drawn output stage at ss_cold and ss_hot (res high), from
* layout/draw_core.py's printed budget. "drawn" is the metal planes, via2 and via3
* arrays and each S/D strip's mcon, li, metal1 and via1. "all" adds the share of the
* strips' licons that the device model does not hold. The first pass runs without them.
.param rvss=1u rmid=1u rdrn=1u

* Supplies
vd d 0 {vdd}
vcas cas 0 {0.915*vdd}
vg g2 0 1.0

* M2-M3 stack as in output_stage, 100 fingers of 4 um, 28 of M3's low-Vt, M3 body on its source
rdrn d dbus {rdrn}
xm3 dbus cas mid3 mid3 sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=72
+ ad=41.76 as=42.92 pd=308.88 ps=317.46
xm3lvt dbus cas mid3 mid3 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=112 nf=28
+ ad=16.24 as=17.4 pd=120.12 ps=128.7
rmid mid3 mid {rmid}
xm2 mid g2 sbus 0 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=100
+ ad=58 as=59.16 pd=429 ps=437.58
rvss sbus 0 {rvss}

.control
set num_threads=1
set numdgt=6

* Run the stack alone (pass 0), with the drawn metal and cuts (pass 1), then with
* the licons left by the model as well (pass 2). Passes 1 and 2 run at the two
* bus corners, ss_cold and ss_hot.
foreach pass 0 1 2
  if $pass = 0
    set temps = ( -40 27 85 )
  else
    set temps = ( -40 85 )
  end
  foreach temp_c $temps
    * Set each corner's buses
    if $pass = 1
      if $temp_c = -40
        alterparam rvss = 0.0803
        alterparam rmid = 0.1676
        alterparam rdrn = 0.0928
      else
        alterparam rvss = 0.1011
        alterparam rmid = 0.2066
        alterparam rdrn = 0.1138
      end
      reset
    end
    if $pass = 2
      if $temp_c = -40
        alterparam rvss = 0.4054
        alterparam rmid = 0.8755
        alterparam rdrn = 0.4569
      else
        alterparam rvss = 0.4412
        alterparam rmid = 0.9464
        alterparam rdrn = 0.4941
      end
      reset
    end
    option temp=$temp_c

    * Set the gate for 50 mA at 1.7 V
    alter vd dc=1.7
    dc vg 0 1.8 0.001
    let ids = -i(vd)
    meas dc vgs_peak find v(g2) when ids=0.05 > /dev/null
    set vgs_peak = $&vgs_peak

    * Sweep the drain at that gate voltage
    alter vg dc=$vgs_peak
    dc vd 0 1.7 0.001
    let ids = -i(vd)
    let ipeak_ma = 1000*ids[length(ids)-1]
    let ratio = ids/ids[length(ids)-1]
    meas dc vknee find v(d) when ratio=0.97 cross=1 > /dev/null
    meas dc vknee_hard find v(d) when ratio=0.9 cross=1 > /dev/null

    * Report, keeping meas quiet so every name is printed once
    if $pass = 1
      echo "vknee_drawn_{$temp_c}c = $&vknee"
    end
    if $pass = 2
      echo "vknee_all_{$temp_c}c = $&vknee"
    end
    if $pass = 0
      if $temp_c = -40
        echo "vgs_peak = $vgs_peak"
        echo "vknee = $&vknee"
        echo "vknee_hard = $&vknee_hard"
        echo "ipeak_ma = $&ipeak_ma"
      else
        echo "vgs_peak_{$temp_c}c = $vgs_peak"
        echo "vknee_{$temp_c}c = $&vknee"
        echo "vknee_hard_{$temp_c}c = $&vknee_hard"
        echo "ipeak_ma_{$temp_c}c = $&ipeak_ma"
      end
    end
  end
end
.endc
.end
