Fritone biquad core response, driven and loaded as in the channel
* ----------------------------------------------------------------------
* core_ac.sp  input through 50 kOhm to the copies and their difference
* ----------------------------------------------------------------------
.include ../spice/fritone_bias.spice
.include ../spice/fritone_gm.spice
.include ../spice/fritone_rect.spice
.include ../spice/fritone_cmp.spice

VDD     vdd     0  {vdd}
Ven     en      0  {vdd}
Vready  ready   0  {vdd}
Biref   iref    0  i = 500n*(temper+273.15)/300.15
Vinp    srcp    0  dc 0.3 ac 0.5
Vinn    srcn    0  dc 0.3 ac 0.5 180
Rp      srcp    inp  50k
Rn      srcn    inn  50k

Xbias   vdd 0 iref en ib_gm ib_bq ib_rect ib_cmp vtrip valid  fritone_bias
Xgm     vdd 0 inp inn tp tn ib_gm                        fritone_gm
Xbiquad vdd 0 tp tn bpp_core bpn_core ib_bq              fritone_biquad
Xrect   vdd 0 bpp bpn ready vint vint vint ib_rect       fritone_rect
Xcmp    vdd 0 vint vtrip cmp ib_cmp                      fritone_cmp

* copy currents, read between the core and the rectifier's input
Vbpp    bpp  bpp_core  0
Vbpn    bpn  bpn_core  0

.ac dec 100 10k 10meg
.control
run
let d = i(vbpp) - i(vbpn)
let d_real = real(d)
let d_imag = imag(d)
wrdata biquad.txt d_real d_imag

* each copy alone, about 500 kHz
ac lin 3 495k 505k
let bpp_real = real(i(vbpp))
let bpp_imag = imag(i(vbpp))
let bpn_real = real(i(vbpn))
let bpn_imag = imag(i(vbpn))
wrdata copies.txt bpp_real bpp_imag bpn_real bpn_imag
.endc
.end
