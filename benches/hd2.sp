Fritone second harmonic at the band-pass output
* ----------------------------------------------------------------------
* hd2.sp  10 mV tone at 500 kHz, both band-pass copy currents
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

VDD     vdd     0  {vdd}
Ven     en      0  {vdd}
Vready  ready   0  {vdd}
Biref   iref    0  i = 500n*(temper+273.15)/300.15
Xenv    inp inn fritone_envdet amp=10m freq=500k start=1u length=1

Xbias   vdd 0 iref en ib_gm ib_bq ib_rect ib_cmp vtrip valid  fritone_bias
Xgm     vdd 0 inp inn tp tn ib_gm                        fritone_gm
Xbiquad vdd 0 tp tn bpp_core bpn_core ib_bq              fritone_biquad
Xrect   vdd 0 bpp bpn ready vint vint vint ib_rect       fritone_rect
Xcmp    vdd 0 vint vtrip cmp ib_cmp                      fritone_cmp

* copy currents, read between the biquad and the rectifier's input
Vbpp    bpp  bpp_core  0
Vbpn    bpn  bpn_core  0

* EN and ready are held high, so the run starts from the channel's operating
* point and holds only the filter's settling and the ten periods read.
.tran 10n 30u 0 10n
.control
save i(vbpp) i(vbpn)
run
wrdata hd2.txt i(vbpp) i(vbpn)
.endc
.end
