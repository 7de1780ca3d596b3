Fritone wake on a 6 mV burst
* ----------------------------------------------------------------------
* wake_5mv.sp  6 mV burst after ready, latency
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

VDD   vdd 0 {vdd}
Xenv  inp inn fritone_envdet amp=6m freq=500k start=50u length=100u
Xdrv  en clk iref vdd 0 fritone_drive ten=1u tclk=10u
Xdut  inp inn iref en clk wake vdd 0 fritone
Xload wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1

.tran 20n 150u 0 20n
.control
save v(wake)
run
wrdata wake.txt v(wake)
.endc
.end
