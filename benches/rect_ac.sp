fritone_rect band limit with stand-in copies
* ----------------------------------------------------------------------
* rect_ac.sp  copy difference to the gain mirror's input
* ----------------------------------------------------------------------

.include ../spice/fritone_rect.spice

VDD      vdd    0      {vdd}
VRDY     ready  0      {vdd}
Bib      ib     0      I=100n*(temper+273.15)/300.15

* stand-in copies, a difference of 1 A
IBP      bpp    0      DC 29.5n AC 0.5
IBN      bpn    0      DC 29n   AC 0.5 180

* integrator and threshold pins at the resting level
VRO      ro     0      0.15
VTH      ith    0      0.15
VINT     vint   0      0

* The servo node is held for the .ac, and the output current of the gain
* mirror follows v(x1) through the outputs' fixed gm.
Cfreeze  xr.sz  0      1

Xr       vdd    0      bpp    bpn    ready  ro     ith    vint   ib     fritone_rect

.control
ac dec 40 10k 50meg
let gain = abs(v(xr.x1))
let gain_peak = vecmax(gain)
let gain_3db = gain_peak/sqrt(2)
meas ac corner_hz when gain=gain_3db fall=last
meas ac gain_500k find gain at=500k
let band_limit_mhz = corner_hz/1e6
let drop_500k_db = 20*log10(gain_peak/gain_500k)
echo "band_limit_mhz = $&band_limit_mhz"
echo "drop_500k_db = $&drop_500k_db"
.endc
.end
