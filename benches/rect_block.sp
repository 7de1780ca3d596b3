fritone_rect block bench
* ----------------------------------------------------------------------
* rect_block.sp  rectifier path with stand-in copies
* ----------------------------------------------------------------------

.include ../spice/fritone_rect.spice

VDD      vdd    0      {vdd}
Bib      ib     0      I=100n*(temper+273.15)/300.15

* stand-in copies
IBP      bpp    0      DC 19.5n SIN(19.5n 0 500k) AC 0.5
IBN      bpn    0      DC 19n   SIN(19n   0 500k 0 0 180) AC 0.5 180

* measurement pins
VRO      ro     0      0.15
VTH      ith    0      0.15

* ready low for 10 us
VRDY     rsrc   0      PWL(0 0 10u 0 10.005u {vdd})
VRHI     rhi    rsrc   0
RRDY     rhi    ready  1k

* servo frozen for the amplifier's .ac
Cfreeze  xr.s   0      1f

Xr       vdd    0      bpp    bpn    ready  ro     ith    vint   ib     fritone_rect

.control
* operating point, ready high
op
let vddv = v(vdd)
alter vrhi dc = vddv
op
let bpp_v = v(bpp)
let bpn_v = v(bpn)
let ith_na = -i(vth)*1e9
let idd_op_ua = -i(vdd)*1e6
echo "bpp_v = $&bpp_v"
echo "bpn_v = $&bpn_v"
echo "ith_na = $&ith_na"
echo "idd_op_ua = $&idd_op_ua"

* headroom
let least_headroom = 10
set least_device = none
foreach dev xpsp1 xpsp2 xpsp3 xpsp4 xpsn1 xpsn2 xpsn3 xpsn4 xpi1 xpi2 xpi3 xpi4
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xpi5 xprf1 xprf2 xprf3 xprf4 xprf5 xpth1 xpth2 xpth3 xpth4 xpth5 xpa1
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xpg1 xpg2 xpg3 xpg4 xpg5 xpg6 xcp xcn xa2o1 xa2o2 xa2o3 xa2o4
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xa2o5 xslo xpsr1 xmnc xmqo xmqc xpbn1 xkno xgc
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xnio xsa xsb xmpo xkpo xto1 xto2
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xa1o1 xa1o2 xa1o3 xa1o4 xa1o5 xcan1 xcan2 xcan3 xcan4 xcan5 xcan6 xcan7
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xcan8 xcan9 xcan10 xcan11 xcan12 xcan13 xcan14 xcan15 xcan16 xcan17 xcan18 xcan19
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xcan20 xcan21 xcan22 xcan23 xcan24 xcan25 xst xca xfn1 xfn2 xfn3 xfn4
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xfn5 xmpc xbps xkn1 xkn2
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xfp1 xfp2 xfp3 xfp4 xfp5 xmno xkp1 xkp2
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end

let least_headroom_diode = 10
set least_device_diode = none
foreach dev xpb1 xpb2 xpb3 xpb4 xpb5 xa2 xsld xmqd xbp xknd
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < least_headroom_diode
    let least_headroom_diode = margin
    set least_device_diode = $dev
  end
end
foreach dev xref xa1 xsr xrn xbn2
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < least_headroom_diode
    let least_headroom_diode = margin
    set least_device_diode = $dev
  end
end
foreach dev xnid xmpd xbn1 xkpd xtd1 xtd2 xtd3 xtd4 xtd5 xtd6 xtd7
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin < least_headroom_diode
    let least_headroom_diode = margin
    set least_device_diode = $dev
  end
end
foreach dev xrp xmnd
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if margin < least_headroom_diode
    let least_headroom_diode = margin
    set least_device_diode = $dev
  end
end
echo "least_headroom_v = $&least_headroom"
echo "least_headroom_device: $least_device"
echo "least_diode_headroom_v = $&least_headroom_diode"
echo "least_diode_headroom_device: $least_device_diode"

* amplifier gain, output current taken as gm of the output row times v(x2)
let gm_out = 5*@m.xr.xa2o1.msky130_fd_pr__pfet_01v8[gm]
set gm_out = "$&gm_out"
alter cfreeze c = 1
ac dec 40 10k 50meg
let gain = abs(v(xr.x2))*$gm_out
let gain_peak = vecmax(gain)
meas ac gain_500k find gain at=500k
let gain_3db = gain_peak/sqrt(2)
meas ac bw_hz when gain=gain_3db fall=last
let gain_500k_db = 20*log10(gain_500k/gain_peak)
let amp_bw_mhz = bw_hz/1e6
echo "amp_gain_500k = $&gain_500k"
echo "amp_gain_peak = $&gain_peak"
echo "amp_gain_500k_rel_db = $&gain_500k_db"
echo "amp_bw_mhz = $&amp_bw_mhz"
alter cfreeze c = 1f

* the same with the servo live
ac dec 40 10k 50meg
let gain_live = abs(v(xr.x2))*$gm_out
meas ac gain_live_500k find gain_live at=500k
let gain_live_peak = vecmax(gain_live)
echo "amp_servo_gain_500k = $&gain_live_500k"
echo "amp_servo_gain_peak = $&gain_live_peak"

* rectified mean at three amplitudes
alter vrhi dc = 0
save i(vro) i(vdd)
foreach case 1 2 3 4
  if $case = 1
    let offset = 19.5n
    let amp = 1.15n
    set label = ro_2n3_na
  end
  if $case = 2
    let offset = 19.5n
    let amp = 2n
    set label = ro_4n_na
  end
  if $case = 3
    let offset = 19.5n
    let amp = 0
    set label = ro_idle_na
  end
  if $case = 4
    let offset = 20n
    let amp = 0
    set label = ro_idle_1n_offset_na
  end
  alter @ibp[sin] = [ $&offset $&amp 500k ]
  alter @ibn[sin] = [ 19n $&amp 500k 0 0 180 ]
  tran 10n 50u 0 20n
  meas tran ro_mean avg i(vro) from=40u to=50u
  meas tran idd_mean avg i(vdd) from=40u to=50u
  let ro_na = ro_mean*1e9
  let idd_ua = -idd_mean*1e6
  echo "$label = $&ro_na"
  if $case = 3
    echo "idd_idle_ua = $&idd_ua"
  end
  destroy
end
.endc
.end
