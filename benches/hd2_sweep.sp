Fritone second harmonic at the band-pass output against amplitude
* ----------------------------------------------------------------------
* hd2_sweep.sp  tone of amplitude amp at 500 kHz, both copy currents
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

VDD     vdd     0  {vdd}
Xenv    inp inn fritone_envdet amp={amp} freq=500k start=5u length=1
Xdrv    en clk iref vdd 0 fritone_drive ten=1u tclk=1
Vready  ready_s 0  pwl(0 0 20u 0 20.005u {vdd})
Rready  ready_s ready 1k

Xbias   vdd 0 iref en ib_gm ib_bq ib_rect ib_cmp vtrip valid  fritone_bias
Xgm     vdd 0 inp inn tp tn ib_gm                        fritone_gm
Xbiquad vdd 0 tp tn bpp_core bpn_core ib_bq              fritone_biquad
Xrect   vdd 0 bpp bpn ready vint vint vint ib_rect       fritone_rect
Xcmp    vdd 0 vint vtrip cmp ib_cmp                      fritone_cmp

* copy currents, read between the biquad and the rectifier's input
Vbpp    bpp  bpp_core  0
Vbpn    bpn  bpn_core  0

.tran 5n 60u 0 5n
.control
save i(vbpp) i(vbpn)
run
wrdata hd2.txt i(vbpp) i(vbpn)
.endc
.end
