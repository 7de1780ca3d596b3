Fritone start-up of the self-biased loops after a supply ramp
* ----------------------------------------------------------------------
* startup.sp  supply ramps of 1 us and 100 us with EN high
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

* First run: supply up from the start and EN raised at 1 us, the operating
* point that the loops must reach. Then EN is high throughout and the supply
* ramps in 1 us and in 100 us. Each core half and the servo are read 50 us
* after the end of each ramp.
.param ten=1u vstart={vdd} ramp=1n
VDD   vdd 0 pwl(0 {vstart} {ramp} {vdd})
Xenv  inp inn fritone_envdet amp=0
Xdrv  en clk iref vdd 0 fritone_drive ten={ten} tclk=10u
Xdut  inp inn iref en clk wake vdd 0 fritone
Xload wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1

.control
save v(xdut.xbiquad.np) v(xdut.xbiquad.mp) v(xdut.xbiquad.nn) v(xdut.xbiquad.mn) v(xdut.xrect.sz)
tran 20n 151u 0 20n
wrdata settled.txt v(xdut.xbiquad.np) v(xdut.xbiquad.mp) v(xdut.xbiquad.nn) v(xdut.xbiquad.mn) v(xdut.xrect.sz)

alterparam ten=0
alterparam vstart=0
alterparam ramp=1u
reset
tran 20n 51u 0 20n
wrdata ramp_fast.txt v(xdut.xbiquad.np) v(xdut.xbiquad.mp) v(xdut.xbiquad.nn) v(xdut.xbiquad.mn) v(xdut.xrect.sz)

alterparam ramp=100u
reset
tran 20n 150u 0 20n
wrdata ramp_slow.txt v(xdut.xbiquad.np) v(xdut.xbiquad.mp) v(xdut.xbiquad.nn) v(xdut.xbiquad.mn) v(xdut.xrect.sz)
.endc
.end
