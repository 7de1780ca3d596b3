fritone_bias block bench
* ----------------------------------------------------------------------
* bias_block.sp  output currents, reference and supply of fritone_bias
* ----------------------------------------------------------------------

.include ../spice/fritone_bias.spice


.param vpin     = 1.0

VDD      vdd     0  {vdd}
VDD2     vdd2    0  {vdd}
VLOAD    vload   0  {vdd}
VEN      en      0  {vdd}

* reference, zero while EN is low
Bref1    iref1   0  I = 500n*(temper+273.15)/300.15*v(en)/{vdd}
Bref2    iref2   0  I = 500n*(temper+273.15)/300.15*v(en)/{vdd}

* ----------------------------------------------------------------------
* Instance with stand-in PMOS diodes at the outputs
* ----------------------------------------------------------------------
X1       vdd  0  iref1  en  gm1  bq1  rect1  cmp1  vtrip1  valid1  fritone_bias
Vam_gm   dgm    gm1    0
Vam_bq   dbq    bq1    0
Vam_rect drect  rect1  0
Vam_cmp  dcmp   cmp1   0
Xload_gm    dgm    dgm    vload  vload  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xload_bq    dbq    dbq    vload  vload  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xload_rect  drect  drect  vload  vload  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xload_cmp   dcmp   dcmp   vload  vload  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
* gate load of the comparator input
Xgate    0  vtrip1  0  0  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------
* Instance with the pins held by voltage sources
* ----------------------------------------------------------------------
X2       vdd2  0  iref2  en  gm2  bq2  rect2  cmp2  vtrip2  valid2  fritone_bias
Vp_gm    gm2    0  {vpin}
Vp_bq    bq2    0  {vpin}
Vp_rect  rect2  0  {vpin}
Vp_cmp   cmp2   0  {vpin}

* ----------------------------------------------------------------------
* Instance for the settling after enable
* ----------------------------------------------------------------------
VDD3     vdd3    0  {vdd}
VEN3     en3     0  pwl(0 0 2u 0 2.005u {vdd})
Bref3    iref3   0  I = 500n*(temper+273.15)/300.15*v(en3)/{vdd}
X3       vdd3  0  iref3  en3  gm3  bq3  rect3  cmp3  vtrip3  valid3  fritone_bias
Vs_gm    gm3    0  1.0
Vs_bq    bq3    0  1.0
Vs_rect  rect3  0  1.0
Vs_cmp   cmp3   0  1.0

* ----------------------------------------------------------------------
* Instance for the bias-valid level on a supply ramp with EN high
* ----------------------------------------------------------------------
VDD4     vdd4    0  pwl(0 0 100u {vdd})
Ren4     vdd4    en4  1k
Bref4    iref4   0  I = 500n*(temper+273.15)/300.15*v(en4)/{vdd}*(1 - exp(-max(v(iref4), 0)/50m))
X4       vdd4  0  iref4  en4  gm4  bq4  rect4  cmp4  vtrip4  valid4  fritone_bias
Vr_gm    gm4    0  0.5
Vr_bq    bq4    0  0.5
Vr_rect  rect4  0  0.5
Vr_cmp   cmp4   0  0.5

* Trapezoidal integration rang on the nanoampere outputs and misread them by 9%.
.option method=gear

.control
op
let i_gm   = i(Vam_gm)*1e9
let i_bq   = i(Vam_bq)*1e9
let i_rect = i(Vam_rect)*1e9
let i_cmp  = i(Vam_cmp)*1e9
let pin_gm = v(gm1)
let vtrip  = v(vtrip1)
let iref_pin = v(iref1)
let idd    = -i(VDD)*1e6
echo "i_gm_na = $&i_gm"
echo "i_bq_na = $&i_bq"
echo "i_rect_na = $&i_rect"
echo "i_cmp_na = $&i_cmp"
echo "pin_gm_v = $&pin_gm"
echo "iref_pin_v = $&iref_pin"
echo "vtrip_v = $&vtrip"
echo "idd_ua = $&idd"

* headroom of the saturated devices
let hmin = 10
let h = abs(@m.x1.xnm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xnm1 = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xnm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xnm2 = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xnmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnmc1.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xnmc1 = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xnmc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnmc2.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xnmc2 = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xgm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xgm.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xgm = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xgmc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xgmc.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xgmc = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xbq.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbq.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xbq = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xbqc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbqc.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xbqc = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xrect.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xrect.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xrect = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xrectc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xrectc.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xrectc = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xcmp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xcmp.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xcmp = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xcmpc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xcmpc.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xcmpc = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xcasn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xcasn1.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom xcasn1 = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xturn1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xturn1.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom xturn1 = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xturn2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xturn2.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom xturn2 = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.x1.xcasp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xcasp.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom xcasp = $&h"
if h < hmin
  let hmin = h
end
echo "headroom_min_v = $&hmin"

* pin voltage dependence
alter Vp_gm dc = 0.7
alter Vp_bq dc = 0.7
alter Vp_rect dc = 0.7
alter Vp_cmp dc = 0.7
op
let lo_gm = -i(Vp_gm)
set lo_gm = "$&lo_gm"
let lo_bq = -i(Vp_bq)
set lo_bq = "$&lo_bq"
let lo_rect = -i(Vp_rect)
set lo_rect = "$&lo_rect"
let lo_cmp = -i(Vp_cmp)
set lo_cmp = "$&lo_cmp"
alter Vp_gm dc = 1.3
alter Vp_bq dc = 1.3
alter Vp_rect dc = 1.3
alter Vp_cmp dc = 1.3
op
let d_gm = 100*abs(-i(Vp_gm)/$lo_gm - 1)
let d_bq = 100*abs(-i(Vp_bq)/$lo_bq - 1)
let d_rect = 100*abs(-i(Vp_rect)/$lo_rect - 1)
let d_cmp = 100*abs(-i(Vp_cmp)/$lo_cmp - 1)
let dmax = d_gm
if d_bq > dmax
  let dmax = d_bq
end
if d_rect > dmax
  let dmax = d_rect
end
if d_cmp > dmax
  let dmax = d_cmp
end
echo "pin_drift_pct = $&dmax"

* powered down
alter VEN dc = 0
op
let ioff = -i(VDD)*1e9
let ioff_sink = (i(Vam_gm) + i(Vam_bq) + i(Vam_rect) + i(Vam_cmp))*1e9
echo "idd_off_na = $&ioff"
echo "sink_off_na = $&ioff_sink"

* settling after enable
tran 20n 30u
meas tran ib_final find i(Vs_gm) at=29u
let lim = 0.99*ib_final
meas tran t_settle when i(Vs_gm)=lim fall=last
let settle = (t_settle - 2u)*1e6
echo "settle_us = $&settle"

* bias-valid level on the 100 us ramp
tran 100n 110u
meas tran t_valid when v(valid4)=0.9 rise=1 td=5u
meas tran valid_vdd_v find v(vdd4) at=t_valid
echo "valid_vdd_v = $&valid_vdd_v"
.endc
.end
