* ----------------------------------------------------------------------
* fritone_biquad.spice  differential current-mode C-D band-pass biquad
* ----------------------------------------------------------------------

.subckt fritone_biquad VDD VSS TP TN BPP BPN IB

* ----------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------

* IB diode, 8 units of 12.5 nA
XPB1   IB  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB2   IB  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB3   IB  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB4   IB  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB5   IB  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB6   IB  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB7   IB  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB8   IB  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------
* Half p
* ----------------------------------------------------------------------

* I2 source, 2 units, 25 nA for gm2 0.66 uS at tt
XP2P1  NP  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XP2P2  NP  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58

* feed of m, 30 fingers of the unit width, 2.1 uA
XPFP   MP  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=60   l=1  nf=30  ad=8.99   as=8.99   pd=10.99  ps=10.99

* Follower, gm/ID 20. A short L keeps Cgd, which bridges n and m, near 3 fF and
* costs less Q than the gds it adds.
XM1P   MP  NP   TP   VSS  sky130_fd_pr__nfet_01v8      w=12   l=3  ad=3.48   as=3.48   pd=24.58  ps=24.58

* Loop resistor 1/gm3, 4 units at 4 uA, long enough for beta near 0.48. The lvt
* implant lowers T and n by 0.1 V so that the helper can reach n at ss_cold.
XM3P1  TP  TP   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM3P2  TP  TP   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM3P3  TP  TP   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM3P4  TP  TP   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58

* M2 and its copy, 2 units each of 2 um2 in isolated p-wells at m, gm/ID 26
XM2P1  NP  NP   MP   MP   sky130_fd_pr__nfet_01v8      w=2    l=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2P2  NP  NP   MP   MP   sky130_fd_pr__nfet_01v8      w=2    l=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2CP1 BPP NP   MP   MP   sky130_fd_pr__nfet_01v8      w=2    l=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2CP2 BPP NP   MP   MP   sky130_fd_pr__nfet_01v8      w=2    l=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Start-up helper, a diode from m to n in the M2 well. While the feed holds m
* above n its body is forward-biased, so it charges n up to about 0.3 V below
* VDD. In operation m is below n and it is off at Vgs = 0.
XSUP   MP  MP   NP   MP   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58

* C1 1.0 pF, below C2 so that f0 sits at the centre of its window over the
* corners and mismatch samples. C2 1.1 pF.
XC1P   NP  VSS  sky130_fd_pr__cap_mim_m3_1  w=22.5  l=22.5
XC2P   MP  VSS  sky130_fd_pr__cap_mim_m3_1  w=23.2  l=23.2

* ----------------------------------------------------------------------
* Half n
* ----------------------------------------------------------------------

* I2 source, 2 units, 25 nA for gm2 0.66 uS at tt
XP2N1  NN  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XP2N2  NN  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58

* feed of m, 30 fingers of the unit width, 2.1 uA
XPFN   MN  IB   VDD  VDD  sky130_fd_pr__pfet_01v8      w=60   l=1  nf=30  ad=8.99   as=8.99   pd=10.99  ps=10.99

* Follower, gm/ID 20. A short L keeps Cgd, which bridges n and m, near 3 fF and
* costs less Q than the gds it adds.
XM1N   MN  NN   TN   VSS  sky130_fd_pr__nfet_01v8      w=12   l=3  ad=3.48   as=3.48   pd=24.58  ps=24.58

* Loop resistor 1/gm3, 4 units at 4 uA, long enough for beta near 0.48. The lvt
* implant lowers T and n by 0.1 V so that the helper can reach n at ss_cold.
XM3N1  TN  TN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM3N2  TN  TN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM3N3  TN  TN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM3N4  TN  TN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=4  ad=0.58   as=0.58   pd=4.58   ps=4.58

* M2 and its copy, 2 units each of 2 um2 in isolated p-wells at m, gm/ID 26
XM2N1  NN  NN   MN   MN   sky130_fd_pr__nfet_01v8      w=2    l=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2N2  NN  NN   MN   MN   sky130_fd_pr__nfet_01v8      w=2    l=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2CN1 BPN NN   MN   MN   sky130_fd_pr__nfet_01v8      w=2    l=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2CN2 BPN NN   MN   MN   sky130_fd_pr__nfet_01v8      w=2    l=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Start-up helper, a diode from m to n in the M2 well. While the feed holds m
* above n its body is forward-biased, so it charges n up to about 0.3 V below
* VDD. In operation m is below n and it is off at Vgs = 0.
XSUN   MN  MN   NN   MN   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58

* C1 1.0 pF, below C2 so that f0 sits at the centre of its window over the
* corners and mismatch samples. C2 1.1 pF.
XC1N   NN  VSS  sky130_fd_pr__cap_mim_m3_1  w=22.5  l=22.5
XC2N   MN  VSS  sky130_fd_pr__cap_mim_m3_1  w=23.2  l=23.2

.ends fritone_biquad
