* ----------------------------------------------------------------------
* fritone_bias.spice  PTAT mirror distribution and comparator reference
* ----------------------------------------------------------------------

.subckt fritone_bias VDD VSS IREF EN IB_GM IB_BQ IB_RECT IB_CMP VTRIP VALID

* ----------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------
Xen1p   enable_b  EN        VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
Xen1n   enable_b  EN        VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
Xen2p   enable    enable_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
Xen2n   enable    enable_b  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------
* PMOS master and mirrors
* ----------------------------------------------------------------------
* 100 nA per unit, W/L 0.2 in moderate inversion (gm/ID 10) for 0.7% sigma per unit
Xmaster1  IREF  IREF  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmaster2  IREF  IREF  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmaster3  IREF  IREF  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmaster4  IREF  IREF  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmaster5  IREF  IREF  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58

* turn-around leg, drain near the master's own Vsd so no cascode is needed
Xturn1    ngate  IREF  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xturn2    ngate  IREF  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58

* cascode bias leg, 50 nA
Xcasp     ncasc  IREF  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* NMOS master, two units at 200 nA
* ----------------------------------------------------------------------
* 100 nA per unit, W/L 0.2 (gm/ID 13), 0.9% sigma between outputs
Xnm1      nmid   ngate  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xnm2      nmid   ngate  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
* cascodes wide and short, Vgs well below the unit's
Xnmc1     ngate  ncasc  nmid   VSS  sky130_fd_pr__nfet_01v8  w=8  l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
Xnmc2     ngate  ncasc  nmid   VSS  sky130_fd_pr__nfet_01v8  w=8  l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58

* cascode gate, a long stack puts 0.2 V across the output units
Xcasn1    ncasc  ncasc  nstack  VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=20  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xcasn2    nstack ncasc  VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=20  ad=0.174  as=0.174  pd=1.78  ps=1.78

* ----------------------------------------------------------------------
* Outputs, cascoded sinks of 100 nA
* ----------------------------------------------------------------------
Xgm       gm_mid    ngate  VSS       VSS  sky130_fd_pr__nfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xgmc      IB_GM     ncasc  gm_mid    VSS  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
Xbq       bq_mid    ngate  VSS       VSS  sky130_fd_pr__nfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xbqc      IB_BQ     ncasc  bq_mid    VSS  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
Xrect     rect_mid  ngate  VSS       VSS  sky130_fd_pr__nfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xrectc    IB_RECT   ncasc  rect_mid  VSS  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
Xcmp      cmp_mid   ngate  VSS       VSS  sky130_fd_pr__nfet_01v8  w=4  l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xcmpc     IB_CMP    ncasc  cmp_mid   VSS  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ----------------------------------------------------------------------
* Comparator reference, VDD / 6 from six equal poly units
* ----------------------------------------------------------------------
* A ratio of matched units holds VTRIP against the resistor corner, which
* PTAT current into one resistor did not. 4.5 MOhm draws 400 nA at 1.8 V.
Xtripsw   trip_top  enable_b  VDD     VDD  sky130_fd_pr__pfet_01v8  w=1  l=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xrtrip1   trip_top  trip1     VSS     sky130_fd_pr__res_high_po_0p35  l=750
Xrtrip2   trip1     trip2     VSS     sky130_fd_pr__res_high_po_0p35  l=750
Xrtrip3   trip2     trip3     VSS     sky130_fd_pr__res_high_po_0p35  l=750
Xrtrip4   trip3     trip4     VSS     sky130_fd_pr__res_high_po_0p35  l=750
Xrtrip5   trip4     VTRIP     VSS     sky130_fd_pr__res_high_po_0p35  l=750
Xrtrip6   VTRIP     VSS       VSS     sky130_fd_pr__res_high_po_0p35  l=750
* filter against the comparator's kick-back
Xctrip    VTRIP   VSS     sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* ----------------------------------------------------------------------
* Bias-valid detector
* ----------------------------------------------------------------------
* VALID needs both the mirrored current and the supply. The current leg sets
* 100 nA from the PMOS master against a 50 nA sink on the NMOS master's gate.
* The supply leg sets a stack of seven long PMOS, fully on while EN is high,
* against a 25 nA sink, so it passes only above about 1.3 V. EN low clears
* both and turns the stack off.
Xvalp     valid_sense  IREF      VDD  VDD  sky130_fd_pr__pfet_01v8  w=4     l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58
Xvaln     valid_sense  ngate     VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58
Xvaloff   valid_sense  enable_b  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42

Xlvl1     level_sense  enable_b  level1 VDD  sky130_fd_pr__pfet_01v8  w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlvl2     level1       enable_b  level2 VDD  sky130_fd_pr__pfet_01v8  w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlvl3     level2       enable_b  level3 VDD  sky130_fd_pr__pfet_01v8  w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlvl4     level3       enable_b  level4 VDD  sky130_fd_pr__pfet_01v8  w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlvl5     level4       enable_b  level5 VDD  sky130_fd_pr__pfet_01v8  w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlvl6     level5       enable_b  level6 VDD  sky130_fd_pr__pfet_01v8  w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlvl7     level6       enable_b  VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlvln     level_sense  ngate     VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlvloff   level_sense  enable_b  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42

* NAND and buffer, half-micron channels against leakage at ff_hot
Xvnand1p  valid_b      valid_sense  VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
Xvnand2p  valid_b      level_sense  VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
Xvnand1n  valid_b      valid_sense  valid_n  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
Xvnand2n  valid_n      level_sense  VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
Xvbufp    VALID        valid_b      VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26
Xvbufn    VALID        valid_b      VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------
Xoffp     IREF   enable    VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
Xoffg     ngate  enable_b  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
Xoffc     ncasc  enable_b  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42

* The outputs are pulled to VDD as well, so that each block's bias diode sits
* at zero Vsg and its own power-down clamp sees a firm level.
Xoffgm    IB_GM    enable  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
Xoffbq    IB_BQ    enable  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
Xoffrect  IB_RECT  enable  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
Xoffcmp   IB_CMP   enable  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
Cw_enable_b  enable_b  VSS  6f
Cw_enable    enable    VSS  7f
Cw_ngate     ngate     VSS  10f
Cw_nmid      nmid      VSS  4f
Cw_ncasc     ncasc     VSS  10f
Cw_nstack    nstack    VSS  3f
Cw_gm_mid    gm_mid    VSS  4f
Cw_bq_mid    bq_mid    VSS  4f
Cw_rect_mid  rect_mid  VSS  4f
Cw_cmp_mid   cmp_mid   VSS  4f
Cw_trip_top  trip_top  VSS  3f
Cw_trip1     trip1     VSS  3f
Cw_trip2     trip2     VSS  3f
Cw_trip3     trip3     VSS  3f
Cw_trip4     trip4     VSS  3f
Cw_valid_s   valid_sense VSS  4f
Cw_level_s   level_sense VSS  4f
Cw_level1     level1    VSS  3f
Cw_level2     level2    VSS  3f
Cw_level3     level3    VSS  3f
Cw_level4     level4    VSS  3f
Cw_level5     level5    VSS  3f
Cw_level6     level6    VSS  3f
Cw_valid_n   valid_n   VSS  3f
Cw_valid_b   valid_b   VSS  4f

.ends fritone_bias
