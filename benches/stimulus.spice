* ----------------------------------------------------------------------
* stimulus.spice  envelope detector, clock and bias drivers
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Envelope detector model
* ----------------------------------------------------------------------
* Differential baseband of amplitude amp (peak) at freq, switched on at
* start with 1 us envelope edges, through 50 kOhm per side.
.subckt fritone_envdet INP INN amp=0 freq=500k start=50u length=100u
Venv  env     0  pwl(0 0 {start} 0 {start+1u} 1 {start+length-1u} 1 {start+length} 0)
Vcar  carrier 0  sin(0 1 {freq})
Bp    srcp    0  v = 0.3 + 0.5*{amp}*v(env)*v(carrier)
Bn    srcn    0  v = 0.3 - 0.5*{amp}*v(env)*v(carrier)
Rp    srcp    INP  50k
Rn    srcn    INN  50k
.ends fritone_envdet

* ----------------------------------------------------------------------
* Enable, clock and reference current
* ----------------------------------------------------------------------
* EN rises at ten and falls at toff; CLK32K rises first at tclk. Both are
* driven through 1 kOhm with 5 ns edges, and neither rises above the supply,
* which may ramp. IREF is drawn out of the pin in proportion to absolute
* temperature while EN is high, and fades once the pin nears VSS, as the
* bias generator's output runs out of headroom.
.subckt fritone_drive EN CLK32K IREF VDD VSS ten=1u toff=1 tclk=10u
Ven    en_set   VSS  pwl(0 0 {ten} 0 {ten+5n} {vdd} {toff} {vdd} {toff+5n} 0)
Ben    en_src   VSS  v = min(v(en_set, VSS), v(VDD, VSS))
Ren    en_src   EN   1k
Vclk   clk_set  VSS  pulse(0 {vdd} {tclk} 5n 5n 15.2538u 30.5176u)
Bclk   clk_src  VSS  v = min(v(clk_set, VSS), v(VDD, VSS))
Rclk   clk_src  CLK32K 1k
Biref  IREF     VSS  i = 500n*(temper+273.15)/300.15*v(en_src, VSS)/{vdd}*(1 - exp(-max(v(IREF, VSS), 0)/50m))
.ends fritone_drive
