Fritone wake latency against burst amplitude
* ----------------------------------------------------------------------
* wake_sweep.sp  burst of amplitude amp after ready, latency
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

* The burst lasts 200 us, twice the specification's, so that amplitudes just
* above the threshold still show their latency.
VDD   vdd 0 {vdd}
Xenv  inp inn fritone_envdet amp={amp} freq=500k start=50u length=200u
Xdrv  en clk iref vdd 0 fritone_drive ten=1u tclk=10u
Xdut  inp inn iref en clk wake vdd 0 fritone
Xload wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1

.tran 20n 260u 0 20n
.control
save v(wake)
run
wrdata wake.txt v(wake)
.endc
.end
