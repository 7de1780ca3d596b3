* ----------------------------------------------------------------------
* fritone_rect.spice  servoed current amplifier, rectifier and integrator
* ----------------------------------------------------------------------

.subckt fritone_rect VDD VSS BPP BPN READY RO ITH VINT IB

* ======================================================================
* Bias
* ======================================================================

XPB1     IB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 20 nA unit
XPB2     IB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPB3     IB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPB4     IB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPB5     IB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58

XPSP     BPP    PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 100 nA feed, 70 nA left through the pin
XPSN     BPN    PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58

XPI1     X1     PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 300 nA, three of the units that cancel the output
XPI2     X1     PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPI3     X1     PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRF1    NREF   IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRF2    NREF   IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRF3    NREF   IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRF4    NREF   IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRF5    NREF   IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPTH1    NTH    IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 100 nA into the threshold diode
XPTH2    NTH    IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPTH3    NTH    IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPTH4    NTH    IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPTH5    NTH    IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPA1     GN     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 10 nA through the stack
XPG1     GB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ the rest of the 130 nA in XCA bypasses the stack
XPG2     GB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPG3     GB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPG4     GB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPG5     GB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPG6     GB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XGC      GP     VSS    GB     VDD    sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ cascode into GP, gate at VSS
XGS      GB     READYB VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ while READY is low, pulls GB down and cuts off XGC

XREF1    NREF   NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58    $ four 25 nA units, gate line of the servo tail and the cascode bias
XREF2    NREF   NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58
XREF3    NREF   NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58
XREF4    NREF   NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58

* amplifier line, 100 nA units
XNA1     PA     NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58
XNA2     PA     NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58
XNA3     PA     NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58
XNA4     PA     NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58
XPAD     PA     PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 100 nA unit, long for low gm/ID: matching and noise

* ======================================================================
* Copy difference
* ======================================================================

* The pins sit one hvt Vsg above VSS, which leaves X1 and NI room under them.
XCP      X1     VSS    BPP    BPP    sky130_fd_pr__pfet_01v8_hvt w=0.42  l=6     ad=0.122  as=0.122  pd=1.42   ps=1.42    $ input node at 1.07 to 1.18 V over the corners, 70 nA
XCN      NI     VSS    BPN    BPN    sky130_fd_pr__pfet_01v8_hvt w=0.42  l=6     ad=0.122  as=0.122  pd=1.42   ps=1.42

XNID     NI     NI     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42    $ low gm/ID for a 3% ratio, NI pole near 2 MHz
XNIO     X1     NI     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42

* ======================================================================
* Amplifier and band limit
* ======================================================================

* The gate capacitance of the six units on X1 against the input diode's gm sets the
* band limit. Its gm follows the PTAT bias, so the corner holds over temperature.
XA1      X1     X1     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=15    ad=0.122  as=0.122  pd=1.42   ps=1.42    $ 300 nA, gm/ID near 6 for a 1.5% ratio
XA1O1    Y      X1     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=15    ad=0.122  as=0.122  pd=1.42   ps=1.42    $ gain 5
XA1O2    Y      X1     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=15    ad=0.122  as=0.122  pd=1.42   ps=1.42
XA1O3    Y      X1     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=15    ad=0.122  as=0.122  pd=1.42   ps=1.42
XA1O4    Y      X1     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=15    ad=0.122  as=0.122  pd=1.42   ps=1.42
XA1O5    Y      X1     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=15    ad=0.122  as=0.122  pd=1.42   ps=1.42

XCAN1    Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ cancels the 1.5 uA output bias, five times XPI
XCAN2    Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN3    Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN4    Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN5    Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN6    Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN7    Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN8    Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN9    Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN10   Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN11   Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN12   Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN13   Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN14   Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XCAN15   Y      PA     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58

* ======================================================================
* Servo
* ======================================================================

XSA      X1     SZ     ST     VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58    $ weak inversion pair
XSB      SL     SR     ST     VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XSLD     SL     SL     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58    $ mirror pole near 2 MHz
XSLO     X1     SL     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XST      ST     NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ servo tail, 58 nA at tt, over 5 sigma of the 8.8 nA offset at X1
XPSR1    SC     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XSR      SR     SR     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=20    ad=0.145  as=0.145  pd=1.58   ps=1.58    $ quiet servo level, kept off the cancel gate line

* While READY is low the clamp holds the servo capacitor at most about 0.2 V
* under SR, so that the start-up of the bias and the core cannot park it at
* VSS. Near SR it passes under 0.3 nA, which the fast servo absorbs. While
* READY is high its gate is grounded, since even that current would shift the
* slow servo's null.
XSCD     SC     SC     SR     VSS    sky130_fd_pr__nfet_01v8_lvt w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58   $ clamp level, one lvt weak-inversion Vgs over SR
XSCL     VDD    SG     SZ     VSS    sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58    $ regular Vt over the lvt level, so it opens only well under SR
XSGP     SG     READY  SC     VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XSGN     SG     READY  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42    $ grounds the clamp gate while READY is high

XCS      SZ     VSS    sky130_fd_pr__cap_mim_m3_1 w=15  l=15   $ 0.46 pF, holds the crossover near 18 kHz against the wide tail

* ======================================================================
* Conveyor
* ======================================================================

XCA      GP     Y      VSS    VSS    sky130_fd_pr__nfet_01v8     w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 130 nA, holds Y at 0.49 to 0.58 V between the half-wave diodes
* The lvt diode XRP sets the followers' rest current only while its Vsd is a
* few thermal voltages. At ff and 70 C a diode of 100 units sat at 13 mV and
* the followers carried 2.8 times their share, so XRP is 25 units and XRN 400.
XRN      GN     GN     GM     GM     sky130_fd_pr__nfet_01v8     w=400   l=1     ad=116    as=116    pd=800.58 ps=800.58 $ 0.1 to 0.6 nA per follower unit at rest over the corners
XRP      GP     GP     GM     GM     sky130_fd_pr__pfet_01v8_lvt w=25    l=1     ad=7.25   as=7.25   pd=50.58  ps=50.58

XFN1     FN     GN     Y      Y      sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58    $ follower unit, about 8 nA peak at the threshold
XFN2     FN     GN     Y      Y      sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN3     FN     GN     Y      Y      sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN4     FN     GN     Y      Y      sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN5     FN     GN     Y      Y      sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFP1     FP     GP     Y      Y      sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFP2     FP     GP     Y      Y      sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFP3     FP     GP     Y      Y      sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFP4     FP     GP     Y      Y      sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFP5     FP     GP     Y      Y      sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* While READY is low the main followers are cut off, so the whole signed
* current runs through the sense followers, and 120 nA more stack current
* speeds the conveyor and the sense nodes. The servo then runs about six
* times faster and slews its node with the full range of the conveyor. XGS
* sinks the bypass of XCA at the same time, so that XCA carries about 130 nA
* in both modes and Y and the servo's null do not move when READY rises.
XWN      DN     READY  FN     VSS    sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XWP      FP     READY  DP     VSS    sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

XPX1     GX     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 120 nA more stack current while READY is low
XPX2     GX     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPX3     GX     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPX4     GX     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPX5     GX     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPX6     GX     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XWX      GN     READY  GX     VDD    sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ L 0.5 keeps the leakage at ff_hot under 10 pA

* ======================================================================
* Half-wave mirrors
* ======================================================================

* The outputs are cascoded so that the RO level and VDD do not move the ratio.
XMND     DN     DN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=20    l=4     ad=5.8    as=5.8    pd=40.58  ps=40.58   $ 80 um2, regular Vt keeps the diode saturated at ff_hot
XMNO     RN1    DN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=20    l=4     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMNC     RO     VBP    RN1    VDD    sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58    $ cascode, holds the output near the diode level

XMPD     DP     DP     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=20    l=4     ad=5.8    as=5.8    pd=40.58  ps=40.58   $ 80 um2 in weak inversion for a 2.5% ratio
XMPO     PC     DP     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=20    l=4     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMPC     DQ     VBN    PC     VSS    sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58    $ cascode

XMQD     DQ     DQ     VDD    VDD    sky130_fd_pr__pfet_01v8     w=20    l=4     ad=5.8    as=5.8    pd=40.58  ps=40.58   $ 80 um2
XMQO     RQ1    DQ     VDD    VDD    sky130_fd_pr__pfet_01v8     w=20    l=4     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMQC     RO     VBP    RQ1    VDD    sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58

* cascode bias
XPBN1    VBN    IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
XBN2     VBN    VBN    BN1    VSS    sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XBN1     BN1    BN1    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=20    l=4     ad=5.8    as=5.8    pd=40.58  ps=40.58   $ lvt Vgs plus nfet Vgs for the NMOS cascode
XBP      VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42    $ VDD less 1.1 V for the PMOS cascodes
XBPS1    VBP    NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58
XBPS2    VBP    NREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58

* ======================================================================
* Servo sense
* ======================================================================

XKN1     KN     GN     Y      Y      sky130_fd_pr__nfet_01v8 w=1     l=1.7   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ sense follower, a fifth of the signed current
XKN2     KN     GN     Y      Y      sky130_fd_pr__nfet_01v8 w=1     l=1.7   ad=0.29   as=0.29   pd=2.58   ps=2.58
XKP1     KP     GP     Y      Y      sky130_fd_pr__pfet_01v8_lvt w=1     l=1.7   ad=0.29   as=0.29   pd=2.58   ps=2.58
XKP2     KP     GP     Y      Y      sky130_fd_pr__pfet_01v8_lvt w=1     l=1.7   ad=0.29   as=0.29   pd=2.58   ps=2.58

* The output is a long device, four to ten times weaker than the diode.
XKND     KN     KN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42    $ small, for a sense pole above 150 kHz at rest
XKNO     SZ     KN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=2     ad=0.122  as=0.122  pd=1.42   ps=1.42

XKPD     KP     KP     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2.5   l=0.5   ad=0.725  as=0.725  pd=5.58   ps=5.58    $ wide to balance the lvt output against XKNO
XKPO     SZ     KP     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=5     ad=0.122  as=0.122  pd=1.42   ps=1.42

* ======================================================================
* Threshold sink
* ======================================================================

XTD1     NTH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ lvt weak inversion, 40 um2 units for a 1.5% ratio
XTD2     NTH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XTD3     NTH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XTD4     NTH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XTD5     NTH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XTD6     NTH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XTD7     NTH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XTD8     NTH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XTO1     ITH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 2 of 8 units of 100 nA, near 24 nA for a 2.9 mV threshold at tt
XTO2     ITH    NTH    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2     l=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ======================================================================
* Integrator and reset
* ======================================================================

XIP      READYB READY  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XIN      READYB READY  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XRST     VINT   READYB VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42    $ holds VINT at VSS while READY is low
XCINT    VINT   VSS    sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8  $ 0.80 pF with the perimeter

* wire loads
Cw_X1      X1     VSS 14f
Cw_NREF    NREF   VSS 17f
Cw_PA      PA     VSS 26f
Cw_NTH     NTH    VSS 16f
Cw_GN      GN     VSS 11f
Cw_GP      GP     VSS 11f
Cw_NI      NI     VSS 4f
Cw_Y       Y      VSS 36f
Cw_SL      SL     VSS 4f
Cw_ST      ST     VSS 4f
Cw_SZ      SZ     VSS 6f
Cw_SR      SR     VSS 4f
Cw_SC      SC     VSS 4f
Cw_SG      SG     VSS 4f
Cw_GM      GM     VSS 3f
Cw_FN      FN     VSS 7f
Cw_FP      FP     VSS 7f
Cw_GX      GX     VSS 8f
Cw_GB      GB     VSS 9f
Cw_DN      DN     VSS 4f
Cw_DP      DP     VSS 4f
Cw_READYB  READYB VSS 5f
Cw_RN1     RN1    VSS 3f
Cw_VBP     VBP    VSS 6f
Cw_PC      PC     VSS 3f
Cw_VBN     VBN    VSS 4f
Cw_DQ      DQ     VSS 4f
Cw_RQ1     RQ1    VSS 3f
Cw_BN1     BN1    VSS 3f
Cw_KN      KN     VSS 5f
Cw_KP      KP     VSS 5f

.ends fritone_rect
