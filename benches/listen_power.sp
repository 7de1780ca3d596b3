Fritone listening power
* ----------------------------------------------------------------------
* listen_power.sp  supply current while listening, no input
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

VDD   vdd 0 {vdd}
Xenv  inp inn fritone_envdet amp=0
Xdrv  en clk iref vdd 0 fritone_drive ten=1u tclk=10u
Xdut  inp inn iref en clk wake vdd 0 fritone
Xload wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1

* Averaged over two clock periods after ready.
.tran 50n 110u 0 50n
.control
save i(vdd)
run
wrdata supply.txt i(vdd)
.endc
.end
