* ----------------------------------------------------------------------
* fritone_biquad.spice  differential current-mode C-D band-pass biquad
* ----------------------------------------------------------------------

.subckt fritone_biquad VDD VSS TP TN BPP BPN IB

* ----------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------

* IB diode, shared
XPB1   IB  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4          ad=0.58  as=0.58  pd=4.58  ps=4.58
XPB2   IB  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4          ad=0.58  as=0.58  pd=4.58  ps=4.58
XPB3   IB  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4          ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Half p
* ----------------------------------------------------------------------

* I2 source
XP2P1  NP  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4          ad=0.58  as=0.58  pd=4.58  ps=4.58

* feed of m
XPFP   MP  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=18   l=1    nf=9  ad=5.22  as=5.22  pd=41.22 ps=41.22

* follower
XM1P   MP  NP  TP  VSS sky130_fd_pr__nfet_01v8     w=8    l=4          ad=2.32  as=2.32  pd=16.58 ps=16.58

* loop resistor 1/gm3
XM3P1  TP  TP  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3P2  TP  TP  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3P3  TP  TP  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3P4  TP  TP  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58

* M2 and copy, two units of each in each of two isolated p-wells at m
XM2P1  NP  NP  MP  MP  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2P2  NP  NP  MP  MP  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2P3  NP  NP  MP  MP  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2P4  NP  NP  MP  MP  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2CP1 BPP NP  MP  MP  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2CP2 BPP NP  MP  MP  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2CP3 BPP NP  MP  MP  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2CP4 BPP NP  MP  MP  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58

* start-up helper, off while n is above m
XSUP   NP  NP  MP  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2          ad=1.16  as=1.16  pd=8.58  ps=8.58

* C1 and C2, top plate first
XC1P   NP  VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XC2P   MP  VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* ----------------------------------------------------------------------
* Half n
* ----------------------------------------------------------------------

* I2 source
XP2N1  NN  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4          ad=0.58  as=0.58  pd=4.58  ps=4.58

* feed of m
XPFN   MN  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=18   l=1    nf=9  ad=5.22  as=5.22  pd=41.22 ps=41.22

* follower
XM1N   MN  NN  TN  VSS sky130_fd_pr__nfet_01v8     w=8    l=4          ad=2.32  as=2.32  pd=16.58 ps=16.58

* loop resistor 1/gm3
XM3N1  TN  TN  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3N2  TN  TN  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3N3  TN  TN  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3N4  TN  TN  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58

* M2 and copy, two units of each in each of two isolated p-wells at m
XM2N1  NN  NN  MN  MN  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2N2  NN  NN  MN  MN  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2N3  NN  NN  MN  MN  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2N4  NN  NN  MN  MN  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2CN1 BPN NN  MN  MN  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2CN2 BPN NN  MN  MN  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2CN3 BPN NN  MN  MN  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2CN4 BPN NN  MN  MN  sky130_fd_pr__nfet_01v8     w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58

* start-up helper, off while n is above m
XSUN   NN  NN  MN  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2          ad=1.16  as=1.16  pd=8.58  ps=8.58

* C1 and C2, top plate first
XC1N   NN  VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XC2N   MN  VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

.ends fritone_biquad
