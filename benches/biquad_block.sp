fritone_biquad block bench
* ----------------------------------------------------------------------
* biquad_block.sp  biquad operating point, response and start-up
* ----------------------------------------------------------------------

.include ../spice/fritone_biquad.spice

VDD   vdd 0   {vdd}

* ----------------------------------------------------------------------
* Bias and transconductor stand-ins
* ----------------------------------------------------------------------

* The currents scale with absolute temperature, as the bias block's do. V_on is
* 1 for .op and .ac and steps from 0 in the start-up run.
V_on  on  0   dc 1 pwl(0 0 10n 1)
B_ib  ibm 0   i = 100n*(temper + 273.15)/300.15*v(on)
V_ib  ib  ibm 0
B_tp  0   tp  i = 1.89u*(temper + 273.15)/300.15*v(on)
B_tn  0   tn  i = 1.89u*(temper + 273.15)/300.15*v(on)
I_tp  0   tp  dc 0 ac 0.5
I_tn  0   tn  dc 0 ac 0.5 180

* ----------------------------------------------------------------------
* Device under test and rectifier-input ammeters
* ----------------------------------------------------------------------

X1    vdd 0 tp tn bpp bpn ib fritone_biquad

V_bpp bpp 0   1.1
V_bpn bpn 0   1.1

* copy difference as a voltage, 1 V per A, for .noise only
H_p   dp  0   V_bpp 1
H_n   dn  dp  V_bpn -1

.control
op

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------

let vt     = v(tp)
let vn     = v(x1.np)
let vm     = v(x1.mp)
let idd    = -i(vdd)*1e6
let iref   = i(v_ib)*1e9
let icp    = -i(v_bpp)*1e9
let icn    = -i(v_bpn)*1e9
echo "v_t = $&vt"
echo "v_n = $&vn"
echo "v_m = $&vm"
set vnop_p = "$&v(x1.np)"
set vnop_n = "$&v(x1.nn)"
echo "idd_ua = $&idd"
echo "iref_na = $&iref"
echo "copy_p_na = $&icp"
echo "copy_n_na = $&icn"

* half p small-signal parameters
let gm1  = @m.x1.xm1p.msky130_fd_pr__nfet_01v8[gm]
let gmb1 = @m.x1.xm1p.msky130_fd_pr__nfet_01v8[gmbs]
let gds1 = @m.x1.xm1p.msky130_fd_pr__nfet_01v8[gds]
let cgd1 = -@m.x1.xm1p.msky130_fd_pr__nfet_01v8[cgd]
let n1   = 1 + gmb1/gm1
let i1   = @m.x1.xm1p.msky130_fd_pr__nfet_01v8[id]
let gm2  = 0
let gds2 = 0
let i2   = 0
let cx   = cgd1
foreach unit m.x1.xm2p1.msky130_fd_pr__nfet_01v8 m.x1.xm2p2.msky130_fd_pr__nfet_01v8
  let gm2  = gm2 + @{$unit}[gm]
  let gds2 = gds2 + @{$unit}[gds]
  let i2   = i2 + @{$unit}[id]
  let cx   = cx - @{$unit}[cgs] - @{$unit}[cgb] + @{$unit}[cbd]
end
let gdsc  = 0
let icopy = 0
foreach unit m.x1.xm2cp1.msky130_fd_pr__nfet_01v8 m.x1.xm2cp2.msky130_fd_pr__nfet_01v8
  let cx    = cx - @{$unit}[cgs] - @{$unit}[cgb]
  let gdsc  = gdsc + @{$unit}[gds]
  let icopy = icopy + @{$unit}[id]
end
let k    = icopy/i2
* the start-up helper's gate and source junction bridge n and m too
let cx   = cx - @m.x1.xsup.msky130_fd_pr__nfet_01v8_lvt[cgs] + @m.x1.xsup.msky130_fd_pr__nfet_01v8_lvt[cbs]
* M3 is a diode, so its gds adds to gm3
let gm3  = 0
let i3   = 0
foreach unit m.x1.xm3p1.msky130_fd_pr__nfet_01v8_lvt m.x1.xm3p2.msky130_fd_pr__nfet_01v8_lvt m.x1.xm3p3.msky130_fd_pr__nfet_01v8_lvt m.x1.xm3p4.msky130_fd_pr__nfet_01v8_lvt
  let gm3 = gm3 + @{$unit}[gm] + @{$unit}[gds]
  let i3  = i3 + @{$unit}[id]
end
let gdsf = @m.x1.xpfp.msky130_fd_pr__pfet_01v8[gds]
let g3e  = gm3/(n1 + gm3/gm1)
let beta = n1*gm1/(gm3 + n1*gm1)
let gmx  = gds1*(1 - beta) + gdsf + gdsc
let c1   = @c.x1.xc1p.c1[capacitance] + 11f
let c2   = @c.x1.xc2p.c1[capacitance] + 10f
let gm2e = gm2 + gds2
let a0   = g3e + gmx
let a1   = c1*(1 + k) + c2 + (gmx*c1 + (gmx + g3e)*cx)/gm2e
let a2   = (c1*c2 + cx*(c1 + c2))/gm2e
let q_closed  = sqrt(a0*a2)/a1
let f0_closed = sqrt(a0/a2)/(2*pi)/1e3
let q_ideal   = sqrt(g3e/gm2e)/(2 + k)
let gm1_us   = gm1*1e6
let gm2_us   = gm2e*1e6
let gm3_us   = gm3*1e6
let g3e_us   = g3e*1e6
let i1_ua    = i1*1e6
let i2_na    = i2*1e9
let i3_ua    = i3*1e6
let cx_ff    = cx*1e15
let gmx_pct  = 100*gmx/gm2e
let gds1_ns  = gds1*1e9
let gdsf_ns  = gdsf*1e9
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "gm3_us = $&gm3_us"
echo "g3e_us = $&g3e_us"
echo "n1 = $&n1"
echo "beta = $&beta"
echo "k = $&k"
echo "i1_ua = $&i1_ua"
echo "i2_na = $&i2_na"
let ip2 = abs(@m.x1.xp2p1.msky130_fd_pr__pfet_01v8[id])*2e9
let isu = @m.x1.xsup.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
echo "i2_pmos_na = $&ip2"
echo "i_helper_na = $&isu"
echo "i3_ua = $&i3_ua"
echo "cx_ff = $&cx_ff"
echo "gds1_ns = $&gds1_ns"
echo "gds_feed_ns = $&gdsf_ns"
echo "g_m_pct_of_gm2 = $&gmx_pct"
echo "q_ideal = $&q_ideal"
echo "q_closed = $&q_closed"
echo "f0_closed_khz = $&f0_closed"

* ----------------------------------------------------------------------
* Headroom
* ----------------------------------------------------------------------

let least = 10
set worst = none
foreach dev m.x1.xm1p.msky130_fd_pr__nfet_01v8 m.x1.xm1n.msky130_fd_pr__nfet_01v8 m.x1.xm2cp1.msky130_fd_pr__nfet_01v8 m.x1.xm2cp2.msky130_fd_pr__nfet_01v8 m.x1.xm2cn1.msky130_fd_pr__nfet_01v8 m.x1.xm2cn2.msky130_fd_pr__nfet_01v8 m.x1.xm2p1.msky130_fd_pr__nfet_01v8 m.x1.xm3p1.msky130_fd_pr__nfet_01v8_lvt
  let margin = @{$dev}[vds] - @{$dev}[vdsat]
  echo "headroom $dev $&margin"
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev m.x1.xpb1.msky130_fd_pr__pfet_01v8 m.x1.xp2p1.msky130_fd_pr__pfet_01v8 m.x1.xp2n1.msky130_fd_pr__pfet_01v8 m.x1.xpfp.msky130_fd_pr__pfet_01v8 m.x1.xpfn.msky130_fd_pr__pfet_01v8
  let margin = abs(@{$dev}[vds]) - abs(@{$dev}[vdsat])
  echo "headroom $dev $&margin"
  if margin < least
    let least = margin
    set worst = $dev
  end
end
echo "headroom_v = $&least"
echo "headroom device $worst"

* ----------------------------------------------------------------------
* Band-pass response
* ----------------------------------------------------------------------

ac dec 1000 10k 10meg
let d    = i(v_bpp) - i(v_bpn)
let dmag = mag(d)
meas ac gain_peak max dmag
meas ac f0 max_at dmag
let edge = gain_peak/sqrt(2)
meas ac f_low  when dmag=edge rise=1
meas ac f_high when dmag=edge fall=1
let f0_khz = f0/1e3
let q      = f0/(f_high - f_low)
echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "gain_peak = $&gain_peak"

* ----------------------------------------------------------------------
* Noise at the copy difference, an estimate
* ----------------------------------------------------------------------

* The Gm and bias stand-ins are noiseless, so this is the core's own noise.
noise v(dn) I_tp dec 20 5k 50meg
let noise_total_na = onoise_total*1e9
echo "noise_d_na_rms = $&noise_total_na"

* the spectrum plot of the only noise run; point 40 is 500 kHz
setplot noise1
let noise_pa = onoise_spectrum[40]*1e12
let noise_f  = frequency[40]
echo "noise_d_pa_rthz = $&noise_pa"
echo "noise_frequency = $&noise_f"

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------

save v(x1.np) v(x1.nn) v(x1.mp) v(tp) v(ib)
tran 20n 60u
let err_p = abs(v(x1.np) - $vnop_p)
let err_n = abs(v(x1.nn) - $vnop_n)
let band  = 0.01*$vnop_p
meas tran settle_p when err_p=band fall=last
meas tran settle_n when err_n=band fall=last
let settle_us = settle_p*1e6
if settle_n > settle_p
  let settle_us = settle_n*1e6
end
echo "startup_us = $&settle_us"
let vn_end = v(x1.np)[length(v(x1.np)) - 1]
echo "v_n_end = $&vn_end"
.endc

.end
