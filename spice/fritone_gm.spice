* ----------------------------------------------------------------------
* fritone_gm.spice  degenerated PMOS transconductor
* ----------------------------------------------------------------------

.subckt fritone_gm VDD VSS INP INN TP TN IB

* ----------------------------------------------------------------------
* Bias input and tails
* ----------------------------------------------------------------------
* 100 nA, W/L 1, Vdsat 0.1 V
Xbias1   IB     IB     VDD  VDD  sky130_fd_pr__pfet_01v8  w=4   l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* 1.9 uA a side, 19 fingers of the unit width. Each drawn finger is one device
* of the extraction, so 4 um fingers keep the channel's benches near the
* schematic's speed.
Xtailp   src_p  IB     VDD  VDD  sky130_fd_pr__pfet_01v8  w=76  l=4    nf=19  ad=22.04  as=22.04  pd=163.02  ps=163.02
Xtailn   src_n  IB     VDD  VDD  sky130_fd_pr__pfet_01v8  w=76  l=4    nf=19  ad=22.04  as=22.04  pd=163.02  ps=163.02

* ----------------------------------------------------------------------
* Input pair and degeneration
* ----------------------------------------------------------------------
* Regular Vt: an lvt pair would leave little over Vdsat at ff with 1.62 V.
* INN drives TP so that TP rises with INP - INN.
Xinp     TN     INP    src_p  VDD  sky130_fd_pr__pfet_01v8  w=320  l=0.5  nf=16  ad=46.4  as=92.8  pd=324.64  ps=649.28
Xinn     TP     INN    src_n  VDD  sky130_fd_pr__pfet_01v8  w=320  l=0.5  nf=16  ad=46.4  as=92.8  pd=324.64  ps=649.28

* The per-side Gm is gm/(2 + gm R), so the 1.8 kOhm of the shortest resistor
* is all that 18 uS leaves room for. Magic reads a drawn body of 0.5 um as
* 0.34 um of resistor between its contact heads, under the 0.35 um width rule,
* so the body is 0.51 um.
Xdegen   src_p  src_n  VSS    sky130_fd_pr__res_high_po_0p35  l=0.51

.ends fritone_gm
