Fritone enable to valid flag
* ----------------------------------------------------------------------
* power_up.sp  enable and supply ramps, with and without a burst
* ----------------------------------------------------------------------
.include ../spice/fritone.spice
.include stimulus.spice

* The supply is up from the start in the first two runs. First: EN rises
* 100 ns after a clock edge with a 6 mV burst already on, the slowest case
* for a valid flag. Second: EN rises 100 ns before an edge with no input.
* Last two: EN is high from the start and the supply ramps in 1 us and in
* 100 us with no input, so the flip-flops power up in any state.
.param amp=6m ten=10.1u vstart={vdd} ramp=1n
VDD   vdd 0 pwl(0 {vstart} {ramp} {vdd})
Xenv  inp inn fritone_envdet amp={amp} freq=500k start=0.1u length=1
Xdrv  en clk iref vdd 0 fritone_drive ten={ten} tclk=10u
Xdut  inp inn iref en clk wake vdd 0 fritone
Xload wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1

.control
save v(wake)
tran 20n 130u 0 20n
wrdata burst.txt v(wake)

alterparam amp=0
alterparam ten=9.9u
reset
tran 20n 130u 0 20n
wrdata quiet.txt v(wake)

alterparam ten=0
alterparam vstart=0
alterparam ramp=1u
reset
tran 20n 131u 0 20n
wrdata ramp_fast.txt v(wake)

alterparam ramp=100u
reset
tran 20n 230u 0 20n
wrdata ramp_slow.txt v(wake)
.endc
.end
