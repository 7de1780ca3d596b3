# ----------------------------------------------------------------------
# channel.py  analog path instances for the command benches
# ----------------------------------------------------------------------
"""The channel's analog blocks as the command benches instantiate them.

The rectifier's output (RO) and threshold sink (ITH) pins are named apart so that a
bench can hold them at a voltage and read their currents; joined to vint they make the
channel's integrator node, as in spice/fritone.spice.
"""

BLOCKS = """Xbias   vdd 0 iref en ib_gm ib_bq ib_rect ib_cmp vtrip   fritone_bias
Xgm     vdd 0 inp inn tp tn ib_gm                        fritone_gm
Xbiquad vdd 0 tp tn bpp bpn ib_bq                        fritone_biquad
Xrect   vdd 0 bpp bpn ready {ro} {ith} vint ib_rect      fritone_rect
Xcmp    vdd 0 vint vtrip cmp ib_cmp                      fritone_cmp
"""

CELLS = ["fritone_bias", "fritone_gm", "fritone_biquad", "fritone_rect", "fritone_cmp"]


def blocks(ro="ro", ith="ith"):
    return BLOCKS.format(ro=ro, ith=ith)


def reference_current(temp):
    """IREF at temp (C): 500 nA at 27 C, proportional to absolute temperature."""
    return 500e-9 * (temp + 273.15) / 300.15
