* ----------------------------------------------------------------------
* fritone_biquad.spice  differential current-mode C-D band-pass biquad
* ----------------------------------------------------------------------

.subckt fritone_biquad VDD VSS TP TN BPP BPN IB

* ----------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------

* IB diode, 3 units of 33 nA, gm/ID 17, sigma of I2 against IB about 3%
XPB1  IB  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XPB2  IB  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XPB3  IB  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Half p
* ----------------------------------------------------------------------

* I2 source, 2 units of 33 nA, Vsd 0.26 V at ss_cold against Vdsat 0.06 V
XP2P1 NP  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XP2P2 NP  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58

* feed of m, 9 fingers of the unit width, 1.7 uA, gds 51 nS at L = 1
XPFP  MP  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=18   l=1    nf=9    ad=2.9   as=2.9   pd=6.38  ps=6.38

* follower, gm/ID 18, long L for gds 0.22 uS at Vds 0.26 V
XM1P  MP  NP  TP  VSS sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58

* loop resistor 1/gm3, 4 units, gm/ID 22 at 2.5 uA
XM3P1 TP  TP  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3P2 TP  TP  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3P3 TP  TP  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3P4 TP  TP  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* M2 and copy in an isolated p-well at m, gm/ID 24, 0.5 um2 units keep Cx near 13 fF
XM2P1 NP  NP  MP  MP  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2P2 NP  NP  MP  MP  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2P3 NP  NP  MP  MP  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2P4 NP  NP  MP  MP  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2CP BPP NP  MP  MP  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Start-up helper. Its gate is at n, so it is off whenever n is above m. The
* 2 um length holds its DIBL leakage into n under 0.1 nA at ff_hot and 1.62 V.
XSUP  NP  NP  MP  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* C1 and C2, 1.64 pF each
XC1P  NP  VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XC2P  MP  VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* ----------------------------------------------------------------------
* Half n
* ----------------------------------------------------------------------

* I2 source, 2 units of 33 nA, Vsd 0.26 V at ss_cold against Vdsat 0.06 V
XP2N1 NN  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XP2N2 NN  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58

* feed of m, 9 fingers of the unit width, 1.7 uA, gds 51 nS at L = 1
XPFN  MN  IB  VDD VDD sky130_fd_pr__pfet_01v8     w=18   l=1    nf=9    ad=2.9   as=2.9   pd=6.38  ps=6.38

* follower, gm/ID 18, long L for gds 0.22 uS at Vds 0.26 V
XM1N  MN  NN  TN  VSS sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58

* loop resistor 1/gm3, 4 units, gm/ID 22 at 2.5 uA
XM3N1 TN  TN  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3N2 TN  TN  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3N3 TN  TN  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XM3N4 TN  TN  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* M2 and copy in an isolated p-well at m, gm/ID 24, 0.5 um2 units keep Cx near 13 fF
XM2N1 NN  NN  MN  MN  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2N2 NN  NN  MN  MN  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2N3 NN  NN  MN  MN  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2N4 NN  NN  MN  MN  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2CN BPN NN  MN  MN  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Start-up helper. Its gate is at n, so it is off whenever n is above m. The
* 2 um length holds its DIBL leakage into n under 0.1 nA at ff_hot and 1.62 V.
XSUN  NN  NN  MN  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* C1 and C2, 1.64 pF each
XC1N  NN  VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XC2N  MN  VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Cw_NP NP VSS 11f
Cw_MP MP VSS 10f
Cw_NN NN VSS 11f
Cw_MN MN VSS 10f

.ends fritone_biquad
