Fritone powered-down supply current
* ----------------------------------------------------------------------
* power_down.sp  supply current with EN low, clock running
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

* EN is held low from the start, so IREF is off too.
VDD   vdd 0 {vdd}
Xenv  inp inn fritone_envdet amp=0
Xdrv  en clk iref vdd 0 fritone_drive ten=1 tclk=10u
Xdut  inp inn iref en clk wake vdd 0 fritone
Xload wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1

.tran 50n 80u 0 50n
.control
save i(vdd)
run
wrdata supply.txt i(vdd)
.endc
.end
