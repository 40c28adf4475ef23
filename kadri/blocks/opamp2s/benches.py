import math
import numbers
import re
from pathlib import Path

from kadri.blocks.opamp2s.design import spice_number
from kadri.errors import KadriError
from kadri.spice.render import render

BENCHES = ("openloop", "loop", "dc", "cmrr", "psrr", "noise", "slew", "settling", "swing", "icmr")

# the figures each bench prints, as signoff names them after the bench
FIGURES = {
    "openloop": ("gain_db", "f3db_hz", "ugb_mhz", "pm_deg"),
    "loop": ("ugb_mhz", "pm_deg"),
    "dc": ("idd_ua", "vos_mv", "vbias_v"),
    "cmrr": ("cmrr_db",),
    "psrr": ("psrr_db", "psrr_vdd_db", "psrr_vss_db", "psrr_1k_db"),
    "noise": ("vn_uvrms", "vn_1k_nvhz"),
    "slew": ("slew_vus", "slew_rise_vus", "slew_fall_vus"),
    "settling": ("settle_ns",),
    "swing": ("swing_lo_v", "swing_hi_v"),
    "icmr": ("icmr_lo_v", "icmr_hi_v"),
}

_CELL = re.compile(r"[A-Za-z_][\w.]*")


def _common_mode(vcm):
    if vcm is None:
        raise KadriError("the op-amp benches need the bench common mode vcm (volts)")
    if isinstance(vcm, bool) or not isinstance(vcm, numbers.Real):
        raise KadriError(f"bench common mode vcm must be a number of volts, not {vcm!r}")
    if not math.isfinite(vcm) or vcm <= 0:
        raise KadriError(f"bench common mode vcm must be a finite positive number of volts, not {vcm!r}")
    return float(vcm)


def _positive_value(what, text, unit):
    """The value as a plain number, so the deck never depends on how a unit was written."""
    value = spice_number(text, unit, what)
    if value <= 0:
        raise KadriError(f"{what} must be a positive value such as 2p or 5u, not {text!r}")
    return f"{value:g}"


def render_bench(name, *, vcm=None, cell="opamp2s", cl="2p", ibias="5u"):
    if name not in BENCHES:
        raise KadriError(f"unknown op-amp bench {name!r}; the benches are {', '.join(BENCHES)}")
    if not isinstance(cell, str) or not _CELL.fullmatch(cell):
        raise KadriError(f"cell must be a subcircuit name, not {cell!r}")
    return render(f"opamp2s/{name}.sp.j2", vcm=_common_mode(vcm), cell=cell,
                  cl=_positive_value("load cl", cl, "F"), ibias=_positive_value("bias reference ibias", ibias, "A"))


def write_benches(folder, *, vcm=None, cell="opamp2s", cl="2p", ibias="5u"):
    # render every deck before writing any, so bad input leaves no partial set behind
    decks = {name: render_bench(name, vcm=vcm, cell=cell, cl=cl, ibias=ibias) for name in BENCHES}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in decks.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        written.append(path)
    return written
