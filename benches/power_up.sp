Fritone enable to valid flag
* ----------------------------------------------------------------------
* power_up.sp  enable with and without a burst present
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

* First run: EN rises 100 ns after a clock edge with a 6 mV burst already
* on, the slowest case for a valid flag. Second run: EN rises 100 ns before
* an edge with no input, the case for a spurious flag.
.param amp=6m ten=10.1u
VDD   vdd 0 {vdd}
Xenv  inp inn fritone_envdet amp={amp} freq=500k start=0.1u length=1
Xdrv  en clk iref vdd 0 fritone_drive ten={ten} tclk=10u
Xdut  inp inn iref en clk wake vdd 0 fritone
Xload wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1

.tran 20n 130u 0 20n
.control
save v(wake)
run
wrdata burst.txt v(wake)
alterparam amp=0
alterparam ten=9.9u
reset
run
wrdata quiet.txt v(wake)
.endc
.end
