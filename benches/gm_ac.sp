Fritone transconductor alone, T nodes held at the core's diode level
* ----------------------------------------------------------------------
* gm_ac.sp  transconductance per side of fritone_gm
* ----------------------------------------------------------------------
.include ../spice/fritone_gm.spice

VDD      vdd    0  {vdd}
Bib      ib     0  i = 100n*(temper+273.15)/300.15

* inputs at 0.3 V common mode, 1 V differential for .ac
Vinp     inp    0  dc 0.3  ac 0.5
Vinn     inn    0  dc 0.3  ac 0.5  180

* T level from a replica of the core's M3 diode, four units at I1 + I_Gm
Bi3      0      t3    i = 4u*(temper+273.15)/300.15
XM3a     t3  t3  0  0  sky130_fd_pr__nfet_01v8_lvt  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM3b     t3  t3  0  0  sky130_fd_pr__nfet_01v8_lvt  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM3c     t3  t3  0  0  sky130_fd_pr__nfet_01v8_lvt  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM3d     t3  t3  0  0  sky130_fd_pr__nfet_01v8_lvt  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58

* T nodes held by ideal sources at that level, read as ammeters
Etp      tph    0  t3  0  1
Etn      tnh    0  t3  0  1
Vtp      tp     tph  0
Vtn      tn     tnh  0

X1       vdd  0  inp  inn  tp  tn  ib  fritone_gm

.control
op
let vt    = v(t3)
let itp   = i(Vtp)*1e6
let itn   = i(Vtn)*1e6
let idd   = -i(VDD)*1e6
echo "t_level_v = $&vt"
echo "itp_dc_ua = $&itp"
echo "itn_dc_ua = $&itn"
echo "idd_ua = $&idd"

* transconductance per side at 500 kHz
ac lin 1 500k 500k
let gp    = real(i(Vtp))*1e6
let gn    = -real(i(Vtn))*1e6
let gside = (gp + gn)/2
let ratio = mag(i(Vtp))/mag(i(Vtn))
echo "gm_p_us = $&gp"
echo "gm_n_us = $&gn"
echo "gm_side_us = $&gside"
echo "gm_ratio = $&ratio"
.endc
.end
