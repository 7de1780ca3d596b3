fritone_cmp block bench
* ----------------------------------------------------------------------
* cmp_block.sp  trip points, hysteresis, delay and supply of fritone_cmp
* ----------------------------------------------------------------------

.include ../spice/fritone_cmp.spice

* ----------------------------------------------------------------------
* Slow ramp through both trip points
* ----------------------------------------------------------------------
VDD1     vdd1    0  {vdd}
Bib1     ib1     0  I = 100n*(temper+273.15)/300.15
Vref1    ref1    0  0.3
Rref1    ref1    trip1  1.5meg
Ctrip1   trip1   0  0.2p
Vramp1   ramp1   0  pwl(0 0  2u 0  4u 0.25  54u 0.35  60u 0.35  110u 0.25  112u 0)
Rramp1   ramp1   int1  10k
Cint1    int1    0  0.8p
X1       vdd1  0  int1  trip1  cmp1  ib1  fritone_cmp
Cload1   cmp1    0  5f

* ----------------------------------------------------------------------
* Steps of 10 mV overdrive for the delay
* ----------------------------------------------------------------------
VDD2     vdd2    0  {vdd}
Bib2     ib2     0  I = 100n*(temper+273.15)/300.15
Vref2    trip2   0  0.3
Vstep2   int2    0  pwl(0 0.2  20u 0.2  20.005u 0.31  40u 0.31  40.005u 0.26)
X2       vdd2  0  int2  trip2  cmp2  ib2  fritone_cmp
Cload2   cmp2    0  5f

* ----------------------------------------------------------------------
* Powered down, bias and inputs at zero
* ----------------------------------------------------------------------
VDD3     vdd3    0  {vdd}
Iib3     ib3     0  0
X3       vdd3  0  0  0  cmp3  ib3  fritone_cmp

* ----------------------------------------------------------------------
* Balanced inputs, for headroom
* ----------------------------------------------------------------------
VDD4     vdd4    0  {vdd}
Bib4     ib4     0  I = 100n*(temper+273.15)/300.15
Vin4     in4     0  0.3
X4       vdd4  0  in4  in4  cmp4  ib4  fritone_cmp

* Trapezoidal integration rang on the nanoampere outputs and misread them by 9%.
.option method=gear

.control
op
let idle = -i(VDD1)*1e6
echo "idd_low_ua = $&idle"
let valive = v(x1.alive)
echo "alive_on_v = $&valive"
let ioff = -i(VDD3)*1e9
echo "idd_off_na = $&ioff"
let vcmp_off = v(cmp3)
echo "cmp_off_v = $&vcmp_off"
let vib_off = v(ib3)
echo "ib_off_v = $&vib_off"
let mid = 0
foreach node tail left stage1 hyst stage2 alive stack1 stack2
  let v3 = v(x3.$node)
  let dist = v3
  if v(vdd3) - v3 < dist
    let dist = v(vdd3) - v3
  end
  echo "off node $node = $&v3"
  if dist > mid
    let mid = dist
  end
end
echo "off_node_from_rail_v = $&mid"

* headroom at the balance point
let hmin = 10
let h = abs(@m.x4.xtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x4.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom xtail1 = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x4.xin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x4.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom xin = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x4.xdiode1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x4.xdiode1.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xdiode1 = $&h"
if h < hmin
  let hmin = h
end
echo "headroom_min_v = $&hmin"

tran 5n 120u
let vsup = v(vdd1)
let half = vsup/2
meas tran t_up when v(cmp1)=half rise=1
meas tran t_dn when v(cmp1)=half fall=1
meas tran t_up_last when v(cmp1)=half rise=last
meas tran t_dn_last when v(cmp1)=half fall=last
let chatter = (t_up_last - t_up) + (t_dn_last - t_dn)
let clean = 0
if chatter < 1n
  let clean = 1
end
echo "single_edges = $&clean"
meas tran trip_up find v(int1) at=t_up
meas tran trip_dn find v(int1) at=t_dn
meas tran vtrip_ref find v(trip1) at=t_up
let hyst = (trip_up - trip_dn)*1e3
let up_off = (trip_up - vtrip_ref)*1e3
echo "trip_up_v = $&trip_up"
echo "trip_dn_v = $&trip_dn"
echo "hysteresis_mv = $&hyst"
echo "trip_offset_mv = $&up_off"
meas tran idd_high avg i(VDD1) from=55u to=59u
let ihigh = -idd_high*1e6
echo "idd_high_ua = $&ihigh"

meas tran t_rise when v(cmp2)=half rise=1
meas tran t_fall when v(cmp2)=half fall=1
let delay_r = (t_rise - 20.0025u)*1e9
echo "delay_rise_ns = $&delay_r"
let delay_f = (t_fall - 40.0025u)*1e9
echo "delay_fall_ns = $&delay_f"
let v10 = 0.1*vsup
let v90 = 0.9*vsup
meas tran r10 when v(cmp2)=v10 rise=1
meas tran r90 when v(cmp2)=v90 rise=1
meas tran f90 when v(cmp2)=v90 fall=1
meas tran f10 when v(cmp2)=v10 fall=1
let edge_r = (r90 - r10)*1e9
let edge_f = (f10 - f90)*1e9
echo "edge_rise_ns = $&edge_r"
echo "edge_fall_ns = $&edge_f"
.endc
.end
