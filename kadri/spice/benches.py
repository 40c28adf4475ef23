import argparse
import sys
from pathlib import Path

from kadri.errors import KadriError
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

# reference cells of prims_sky130 and the bench that measures each; KLU stays out of
# the sky130 pairs, whose operating point it leaves to ngspice's transient fallback
SKY130_BENCHES = {
    "pair_n": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_n", polarity="n", vcm=0.9, vdrain=1.2,
                                               itail="20u", klu=False)),
    "pair_p": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_p", polarity="p", vcm=0.4, vdrain=0.2,
                                               itail="20u", klu=False)),
    "pair_n_lmin": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_n_lmin", polarity="n", vcm=0.9, vdrain=1.2,
                                                    itail="20u", klu=False)),
    "pair_p_lmin_cc": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_p_lmin_cc", polarity="p", vcm=0.4,
                                                       vdrain=0.2, itail="20u", klu=False)),
    "mirror_n": ("prims/mirror_ratio.sp.j2", dict(cell="kp_mirror_n", polarity="n", ratio="1:1:4", iref="10u")),
    "mirror_p": ("prims/mirror_ratio.sp.j2", dict(cell="kp_mirror_p", polarity="p", ratio="1:1:4", iref="10u")),
    # 1 uA per emitter, where the model alone sits 1.1 to 1.3% above kT/q ln 8 at all three
    # temperature corners; at 2 uA the high-temperature corner reaches 1.4%
    "pnp": ("prims/bjt_dvbe.sp.j2", dict(cell="kp_pnp_1_8", ratio="1:8", ie="1u")),
}

# The same benches on ihp-sg13g2 at 1.08 to 1.32 V, every one with KLU: the default
# solver left the extracted pmos mirror 15 uA out of balance at its supply (0.07% of
# ratio error where KLU gives 0.002%). The nmos pair sits 0.1 V
# above its input common mode, the pmos pair 0.1 V below it, as on sky130.
SG13G2_BENCHES = {
    "pair_n": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_n", polarity="n", vcm=0.7, vdrain=0.8,
                                               itail="20u", klu=True)),
    "pair_p": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_p", polarity="p", vcm=0.3, vdrain=0.2,
                                               itail="20u", klu=True)),
    "pair_n_lmin": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_n_lmin", polarity="n", vcm=0.7, vdrain=0.8,
                                                    itail="20u", klu=True)),
    "pair_p_lmin_cc": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_p_lmin_cc", polarity="p", vcm=0.3,
                                                       vdrain=0.2, itail="20u", klu=True)),
    "mirror_n": ("prims/mirror_ratio.sp.j2", dict(cell="kp_mirror_n", polarity="n", ratio="1:1:4", iref="10u")),
    "mirror_p": ("prims/mirror_ratio.sp.j2", dict(cell="kp_mirror_p", polarity="p", ratio="1:1:4", iref="10u")),
    # The pnpMPA emitter is 1.4 um2 against 11.56 um2 on sky130, and its model sits 1.5% over
    # kT/q ln 8 at low current (nf 1.015) and more as the current grows: 2.04% at ff_cold with
    # 1 uA, 1.57 to 1.61% over the corners with 0.2 uA.
    "pnp": ("prims/bjt_dvbe.sp.j2", dict(cell="kp_pnp_1_8", ratio="1:8", ie="0.2u")),
}

PRIM_BENCHES = {"sky130": SKY130_BENCHES, "ihp-sg13g2": SG13G2_BENCHES}


def write_prim_benches(folder, kit="sky130"):
    if kit not in PRIM_BENCHES:
        raise KadriError(f"no primitive benches for kit '{kit}' (kits: {', '.join(PRIM_BENCHES)})")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (template, values) in PRIM_BENCHES[kit].items():
        path = folder / f"{name}.sp"
        path.write_text(render(template, **_values(values)))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadri.spice.benches")
    parser.add_argument("folder")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        for path in write_prim_benches(args.folder, args.kit):
            print(f"wrote {path}")
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
