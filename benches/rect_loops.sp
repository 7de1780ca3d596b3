fritone_rect loop gains
* ----------------------------------------------------------------------
* rect_loops.sp  conveyor and servo loop gains by double injection
* ----------------------------------------------------------------------

.include ../spice/fritone_rect.spice

VDD      vdd    0      {vdd}
Bib      ib     0      I=100n*(temper+273.15)/300.15

IBP      bpp    0      19.5n
IBN      bpn    0      19n
VRO      ro     0      0.15
VTH      ith    0      0.15
VRDY     ready  0      0

Xr       vdd    0      bpp    bpn    ready  ro     ith    vint   ib     fritone_rect

* Injection sources sit on inner nets of the block. The loop gain of each loop is
* -A*B, with A and B the ratios of its two nodes under injection at either one.
Iy       0      xr.y   DC 0 AC 0
Ig       0      xr.gp  DC 0 AC 0
Is       0      xr.s   DC 0 AC 0
Ix       0      xr.x2  DC 0 AC 0

.control
let least_pm = 180

foreach mode 1 0
  op
  let vddv = v(vdd)
  if $mode = 1
    alter vrdy dc = vddv
  else
    alter vrdy dc = 0
  end

* conveyor loop
  alter iy acmag = 1
  ac dec 40 1k 1g
  let fwd = v(xr.gp)/v(xr.y)
  set conv_a = $curplot
  alter iy acmag = 0
  alter ig acmag = 1
  ac dec 40 1k 1g
  let loop = -{$conv_a}.fwd*v(xr.y)/v(xr.gp)
  let loop_mag = mag(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac conv_fc when loop_mag=1 fall=last
  meas ac conv_ph find loop_ph at=conv_fc
  let conv_pm = 180 + conv_ph
  alter ig acmag = 0
  if $mode = 1
    echo "conveyor_pm_deg = $&conv_pm"
    echo "conveyor_fc_hz = $&conv_fc"
  else
    echo "conveyor_fast_pm_deg = $&conv_pm"
    echo "conveyor_fast_fc_hz = $&conv_fc"
  end
  if conv_pm < least_pm
    let least_pm = conv_pm
  end

* servo loop
  alter is acmag = 1
  ac dec 40 10 1g
  let fwd = v(xr.x2)/v(xr.s)
  set servo_a = $curplot
  alter is acmag = 0
  alter ix acmag = 1
  ac dec 40 10 1g
  let loop = -{$servo_a}.fwd*v(xr.s)/v(xr.x2)
  let loop_mag = mag(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac servo_fc when loop_mag=1 fall=last
  meas ac servo_ph find loop_ph at=servo_fc
  let servo_pm = 180 + servo_ph
  alter ix acmag = 0
  if $mode = 1
    echo "servo_pm_deg = $&servo_pm"
    echo "servo_fc_hz = $&servo_fc"
  else
    echo "servo_fast_pm_deg = $&servo_pm"
    echo "servo_fast_fc_hz = $&servo_fc"
  end
  if servo_pm < least_pm
    let least_pm = servo_pm
  end
end

echo "phase_margin_deg = $&least_pm"
.endc
.end
