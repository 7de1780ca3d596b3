* ----------------------------------------------------------------------
* fritone_gm.spice  degenerated PMOS transconductor
* ----------------------------------------------------------------------

.subckt fritone_gm VDD VSS INP INN TP TN IB

* ----------------------------------------------------------------------
* Bias input and tails
* ----------------------------------------------------------------------
* 50 nA per unit, W/L 0.5, Vdsat 0.1 V
Xbias1   IB     IB     VDD  VDD  sky130_fd_pr__pfet_01v8  w=2   l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
Xbias2   IB     IB     VDD  VDD  sky130_fd_pr__pfet_01v8  w=2   l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58

* 1.9 uA a side, 38 fingers of the unit width
Xtailp   src_p  IB     VDD  VDD  sky130_fd_pr__pfet_01v8  w=76  l=4    nf=38  ad=11.31  as=11.31  pd=13.31  ps=13.31
Xtailn   src_n  IB     VDD  VDD  sky130_fd_pr__pfet_01v8  w=76  l=4    nf=38  ad=11.31  as=11.31  pd=13.31  ps=13.31

* ----------------------------------------------------------------------
* Input pair and degeneration
* ----------------------------------------------------------------------
* Regular Vt: an lvt pair would leave little over Vdsat at ff with 1.62 V.
* INN drives TP so that TP rises with INP - INN.
Xinp     TN     INP    src_p  VDD  sky130_fd_pr__pfet_01v8  w=320  l=0.5  nf=16  ad=49.3  as=49.3  pd=24.93  ps=24.93
Xinn     TP     INN    src_n  VDD  sky130_fd_pr__pfet_01v8  w=320  l=0.5  nf=16  ad=49.3  as=49.3  pd=24.93  ps=24.93

* The per-side Gm is gm/(2 + gm R), so the 1.8 kOhm of the shortest resistor
* is all that 18 uS leaves room for. Magic reads a drawn body of 0.5 um as
* 0.34 um of resistor between its contact heads, under the 0.35 um width rule,
* so the body is 0.51 um.
Xdegen   src_p  src_n  VSS    sky130_fd_pr__res_high_po_0p35  l=0.51

.ends fritone_gm
