* ----------------------------------------------------------------------
* fritone_gm.spice  degenerated PMOS transconductor
* ----------------------------------------------------------------------

.subckt fritone_gm VDD VSS INP INN TP TN IB

* ----------------------------------------------------------------------
* Bias input and tails
* ----------------------------------------------------------------------
* 50 nA per unit, W/L 0.5, Vdsat 0.1 V
Xbias1    IB      IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xbias2    IB      IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58

* tails of 15 units, 0.75 uA each
Xtailp1   src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp2   src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp3   src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp4   src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp5   src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp6   src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp7   src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp8   src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp9   src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp10  src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp11  src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp12  src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp13  src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp14  src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailp15  src_p   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58

Xtailn1   src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn2   src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn3   src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn4   src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn5   src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn6   src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn7   src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn8   src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn9   src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn10  src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn11  src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn12  src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn13  src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn14  src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xtailn15  src_n   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Input pair and degeneration
* ----------------------------------------------------------------------
* Regular Vt rather than lvt: with T at 0.52 V the lvt pair kept only 30 mV
* over Vdsat at ff with 1.62 V. INN drives TP so that TP rises with INP - INN.
Xinp      TN      INP    src_p  VDD  sky130_fd_pr__pfet_01v8  w=120  l=0.5  ad=34.8  as=34.8  pd=240.58  ps=240.58  $ gm/ID 19.4, deep weak inversion
Xinn      TP      INN    src_n  VDD  sky130_fd_pr__pfet_01v8  w=120  l=0.5  ad=34.8  as=34.8  pd=240.58  ps=240.58
* 4.5 kOhm, all that the gm/2 ceiling leaves room for
Xdegen    src_p   src_n  VSS    sky130_fd_pr__res_high_po_0p35  l=3

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
Cw_src_p  src_p  VSS  4f
Cw_src_n  src_n  VSS  4f

.ends fritone_gm
