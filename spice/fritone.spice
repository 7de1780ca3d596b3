* ----------------------------------------------------------------------
* fritone.spice  wake-up channel top level
* ----------------------------------------------------------------------
.include fritone_bias.spice
.include fritone_gm.spice
.include fritone_biquad.spice
.include fritone_rect.spice
.include fritone_cmp.spice
.include fritone_seq.spice

.subckt fritone INP INN IREF EN CLK32K WAKE VDD VSS

* ----------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------
Xbias    VDD VSS IREF EN ib_gm ib_bq ib_rect ib_cmp vtrip valid  fritone_bias
Xgm      VDD VSS INP INN tp tn ib_gm                       fritone_gm
Xbiquad  VDD VSS tp tn bpp bpn ib_bq                       fritone_biquad
Xrect    VDD VSS bpp bpn ready vint vint vint ib_rect      fritone_rect
Xcmp     VDD VSS vint vtrip cmp ib_cmp                     fritone_cmp
Xseq     CLK32K EN valid cmp ready WAKE VDD VSS            fritone_seq

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
Cw_inp     INP     VSS  3f
Cw_inn     INN     VSS  3f
Cw_iref    IREF    VSS  3f
Cw_en      EN      VSS  4f
Cw_clk32k  CLK32K  VSS  3f
Cw_wake    WAKE    VSS  3f
Cw_ib_gm   ib_gm   VSS  4f
Cw_ib_bq   ib_bq   VSS  4f
Cw_ib_rect ib_rect VSS  4f
Cw_ib_cmp  ib_cmp  VSS  4f
Cw_vtrip   vtrip   VSS  4f
Cw_valid   valid   VSS  4f
Cw_tp      tp      VSS  4f
Cw_tn      tn      VSS  4f
Cw_bpp     bpp     VSS  4f
Cw_bpn     bpn     VSS  4f
Cw_ready   ready   VSS  4f
Cw_vint    vint    VSS  5f
Cw_cmp     cmp     VSS  4f

.ends fritone
