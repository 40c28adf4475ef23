import sys
from pathlib import Path

from kadri.prims.pattern import letters, parse_ratio
from kadri.spice.render import render


def _values(values):
    """Ratioed benches name each output and its step against device A."""
    if "ratio" not in values:
        return values
    steps = parse_ratio(values["ratio"])
    names = letters(len(steps))
    outputs = [(letter, step / steps[0]) for letter, step in zip(names[1:], steps[1:])]
    return dict(values, letters=names, steps=[(letter, f"{step:g}") for letter, step in outputs])

# reference cells of prims_sky130 and the bench that measures each
PRIM_BENCHES = {
    "pair_n": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_n", polarity="n", vcm=0.9, vdrain=1.2,
                                               itail="20u")),
    "pair_p": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_p", polarity="p", vcm=0.4, vdrain=0.2,
                                               itail="20u")),
    "pair_n_lmin": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_n_lmin", polarity="n", vcm=0.9, vdrain=1.2,
                                                    itail="20u")),
    "pair_p_lmin_cc": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_p_lmin_cc", polarity="p", vcm=0.4,
                                                       vdrain=0.2, itail="20u")),
    "mirror_n": ("prims/mirror_ratio.sp.j2", dict(cell="kp_mirror_n", polarity="n", ratio="1:1:4", iref="10u")),
    "mirror_p": ("prims/mirror_ratio.sp.j2", dict(cell="kp_mirror_p", polarity="p", ratio="1:1:4", iref="10u")),
    # 1 uA per emitter, where the model alone sits 1.1 to 1.3% above kT/q ln 8 at all three
    # temperature corners; at 2 uA the high-temperature corner reaches 1.4%
    "pnp": ("prims/bjt_dvbe.sp.j2", dict(cell="kp_pnp_1_8", ratio="1:8", ie="1u")),
}


def write_prim_benches(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (template, values) in PRIM_BENCHES.items():
        path = folder / f"{name}.sp"
        path.write_text(render(template, **_values(values)))
        written.append(path)
    return written


if __name__ == "__main__":
    for path in write_prim_benches(sys.argv[1]):
        print(f"wrote {path}")
