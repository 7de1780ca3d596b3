* ----------------------------------------------------------------------
* fritone_cmp.spice  hysteretic comparator on the integrator
* ----------------------------------------------------------------------

.subckt fritone_cmp VDD VSS VINT VTRIP CMP IB

* ----------------------------------------------------------------------
* Bias input and current sources
* ----------------------------------------------------------------------
* 50 nA per unit, W/L 0.25, Vdsat 0.1 V
Xbias1    IB       IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xbias2    IB       IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xtail1    tail     IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xtail2    tail     IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xtail3    tail     IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xload1    stage2   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xload2    stage2   IB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------
* Input pair and loads
* ----------------------------------------------------------------------
* gm/ID 20 in weak inversion, which sets the hysteresis
Xin       left     VINT   tail  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xref      stage1   VTRIP  tail  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* 15 nA per unit, small gates keep the left node fast
Xdiode1   left     left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xdiode2   left     left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xdiode3   left     left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xdiode4   left     left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xdiode5   left     left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xmirror1  stage1   left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xmirror2  stage1   left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xmirror3  stage1   left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58

* Two fifths of the mirror are switched out while CMP is high, so the falling
* trip sits n Vt ln(5/3), near 30 mV, below VTRIP. The switch takes stage2
* rather than a logic level, because a full-swing edge on its gate kicked
* stage1 back across the threshold and made CMP chatter.
Xhyst1    hyst     left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xhyst2    hyst     left   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=2  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xhystsw   stage1   stage2  hyst  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------
* Gain stage and output
* ----------------------------------------------------------------------
* 100 nA load, so stage2 slews 15 V/us
Xgain     stage2   stage1  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* long channels hold the leakage at ff_hot under 1 nA
Xoutp     CMP      stage2  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xoutn     CMP      stage2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------
* Power-down clamp
* ----------------------------------------------------------------------
* With IB at zero the bias line rises to VDD, the stack below pulls alive low
* and the clamp holds stage2 high, so CMP rests low. With bias present the
* stack sees at most 1 V across three thresholds and passes under a nanoampere.
Xsense    alive    IB     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=4  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xpull     alive    IB     stack1 VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xstack1   stack1   stack1 stack2 VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xstack2   stack2   stack2 VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xclamp    stage2   alive  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
Cw_tail    tail    VSS  6f
Cw_left    left    VSS  12f
Cw_stage1  stage1  VSS  5f
Cw_hyst    hyst    VSS  3f
Cw_stage2  stage2  VSS  6f
Cw_alive   alive   VSS  4f
Cw_stack1  stack1  VSS  3f
Cw_stack2  stack2  VSS  3f

.ends fritone_cmp
