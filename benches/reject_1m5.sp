Fritone rejection of a 4 mV tone at 1.5 MHz
* ----------------------------------------------------------------------
* reject_1m5.sp   out-of-band tone held 200 us after ready
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

* Ready rises on the second clock edge, at 40.5 us, so the tone runs from 45 us to 245 us.
VDD   vdd 0 {vdd}
Xenv  inp inn fritone_envdet amp=4m freq=1.5meg start=45u length=200u
Xdrv  en clk iref vdd 0 fritone_drive ten=1u tclk=10u
Xdut  inp inn iref en clk wake vdd 0 fritone
Xload wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1

.tran 10n 255u 0 10n
.control
save v(wake) v(xdut.ready)
run
wrdata wake.txt v(wake) v(xdut.ready)
.endc
.end
