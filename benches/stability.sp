Fritone feedback loops of the rectifier path
* ----------------------------------------------------------------------
* stability.sp  conveyor and servo loop gains in the channel
* ----------------------------------------------------------------------
.include ../spice/fritone.spice

VDD     vdd     0  {vdd}
Ven     en      0  {vdd}
Vrdy    ready   0  {vdd}
Biref   iref    0  i = 500n*(temper+273.15)/300.15
Vinp    srcp    0  0.3
Vinn    srcn    0  0.3
Rp      srcp    inp  50k
Rn      srcn    inn  50k

Xbias   vdd 0 iref en ib_gm ib_bq ib_rect ib_cmp vtrip valid  fritone_bias
Xgm     vdd 0 inp inn tp tn ib_gm                        fritone_gm
Xbiquad vdd 0 tp tn bpp bpn ib_bq                        fritone_biquad
Xrect   vdd 0 bpp bpn ready vint vint vint ib_rect       fritone_rect
Xcmp    vdd 0 vint vtrip cmp ib_cmp                      fritone_cmp

* Each loop gain is -A*B, with A and B the ratios of the loop's two nodes
* under a current injected at either one. The sources sit on inner nets.
Iy      0  xrect.y   dc 0 ac 0
Ig      0  xrect.gp  dc 0 ac 0
Is      0  xrect.sz   dc 0 ac 0
Ix      0  xrect.x1  dc 0 ac 0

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
  let fwd = v(xrect.gp)/v(xrect.y)
  set conv_a = $curplot
  alter iy acmag = 0
  alter ig acmag = 1
  ac dec 40 1k 1g
  let loop = -{$conv_a}.fwd*v(xrect.y)/v(xrect.gp)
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
  let fwd = v(xrect.x1)/v(xrect.sz)
  set servo_a = $curplot
  alter is acmag = 0
  alter ix acmag = 1
  ac dec 40 10 1g
  let loop = -{$servo_a}.fwd*v(xrect.sz)/v(xrect.x1)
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
