"""ihp-sg13g2 GDS numbers and tap edits, for the layout tests."""

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)


def taps(activ, psd, nwell):
    """Activ under pSD outside the n-well and Activ without pSD inside it, as the kit has no tap layer."""
    return ((activ & psd) - nwell) + ((activ - psd) & nwell)


def diffusions(activ, psd, nwell):
    return activ - taps(activ, psd, nwell)


def flat_taps(gds):
    """The taps of the whole cell, merged."""
    return taps(gds.region(ACTIV), gds.region(PSD), gds.region(NWELL)).merged()


def replace_taps(gds, region):
    """Redraw the taps of the top cell as the given region.

    The ring sits in the top cell and the units in their own cells, so only
    the top cell's Activ is redrawn. New taps outside the n-well get pSD, so
    they stay taps and do not turn into n+ diffusion.
    """
    top_activ = db.Region(gds.top.shapes(gds.layout.layer(*ACTIV)))
    gds.replace(ACTIV, top_activ - flat_taps(gds) + region)
    gds.replace(PSD, db.Region(gds.top.shapes(gds.layout.layer(*PSD))) + (region - gds.region(NWELL)))
