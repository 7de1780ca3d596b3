fritone_rect block bench
* ----------------------------------------------------------------------
* rect_block.sp  rectifier path with stand-in copies
* ----------------------------------------------------------------------

.include ../spice/fritone_rect.spice

VDD      vdd    0      {vdd}
Bib      ib     0      I=100n*(temper+273.15)/300.15

* stand-in copies
IBP      bpp    0      DC 29.5n SIN(29.5n 0 500k) AC 0.5
IBN      bpn    0      DC 29n   SIN(29n   0 500k 0 0 180) AC 0.5 180

* measurement pins
VRO      ro     0      0.15
VTH      ith    0      0.15

* ready low for 10 us
VRDY     rsrc   0      PWL(0 0 10u 0 10.005u {vdd})
VRHI     rhi    rsrc   0
RRDY     rhi    ready  1k

* servo frozen for the amplifier's .ac
Cfreeze  xr.sz   0      1f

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
foreach dev xpsp xpsn xpi1 xpi2 xpi3 xprf1 xprf2 xprf3 xprf4 xprf5 xpth1 xpth5 xpa1
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xpg1 xpg2 xpg3 xpg4 xpg5 xpg6 xcan1 xcan2 xcan15
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xslo xpsr1 xmnc xmno xmqo xmqc xpbn1 xkno xgc
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xcp xcn
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8_hvt[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8_hvt[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xsa xsb xmpo xkpo xto1 xto2 xa1o1 xa1o2 xa1o3 xa1o4 xa1o5
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xnio xst xca xfn1 xfn2 xfn3 xfn4 xfn5
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xmpc xbps1 xbps2 xkn1 xkn2 xna1 xna4
  let margin = @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xr.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
foreach dev xfp1 xfp2 xfp3 xfp4 xfp5 xkp1 xkp2
  let margin = @m.xr.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xr.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if margin < least_headroom
    let least_headroom = margin
    set least_device = $dev
  end
end
echo "least_headroom_v = $&least_headroom"
echo "least_headroom_device: $least_device"
let x1_v = v(xr.x1)
let ni_v = v(xr.ni)
let y_v = v(xr.y)
echo "x1_v = $&x1_v"
echo "ni_v = $&ni_v"
echo "y_v = $&y_v"
let servo_na = (@m.xr.xslo.msky130_fd_pr__pfet_01v8[id] - @m.xr.xsa.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
let tail_na = @m.xr.xst.msky130_fd_pr__nfet_01v8[id]*1e9
echo "servo_na = $&servo_na"
echo "tail_na = $&tail_na"

* amplifier gain, output current taken as gm of the output row times v(x1)
let gm_out = 5*@m.xr.xa1o1.msky130_fd_pr__nfet_01v8_lvt[gm]
set gm_out = "$&gm_out"
alter cfreeze c = 1
ac dec 40 10k 50meg
let gain = abs(v(xr.x1))*$gm_out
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
let gain_live = abs(v(xr.x1))*$gm_out
meas ac gain_live_500k find gain_live at=500k
let gain_live_peak = vecmax(gain_live)
echo "amp_servo_gain_500k = $&gain_live_500k"
echo "amp_servo_gain_peak = $&gain_live_peak"

* rectified mean at three amplitudes
alter vrhi dc = 0
save i(vro) i(vdd)
foreach case 1 2 3 4
  if $case = 1
    let offset = 29.5n
    let amp = 5.2n
    set label = ro_5n2_na
  end
  if $case = 2
    let offset = 29.5n
    let amp = 9n
    set label = ro_9n_na
  end
  if $case = 3
    let offset = 29.5n
    let amp = 0
    set label = ro_idle_na
  end
  if $case = 4
    let offset = 30n
    let amp = 0
    set label = ro_idle_1n_offset_na
  end
  alter @ibp[sin] = [ $&offset $&amp 500k ]
  alter @ibn[sin] = [ 29n $&amp 500k 0 0 180 ]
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
