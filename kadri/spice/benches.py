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


def _reference_benches(n_bias, p_bias, ie, pair_klu):
    """The bench of every reference cell of one kit.

    n_bias and p_bias are the input common mode and the drain voltage of the
    nmos and pmos pairs, ie the current of each emitter of the pnp array.
    """
    pairs = {"pair_n": ("kp_pair_n", "n"), "pair_p": ("kp_pair_p", "p"),
             "pair_n_lmin": ("kp_pair_n_lmin", "n"), "pair_p_lmin_cc": ("kp_pair_p_lmin_cc", "p")}
    benches = {}
    for name, (cell, polarity) in pairs.items():
        vcm, vdrain = n_bias if polarity == "n" else p_bias
        benches[name] = ("prims/pair_offset.sp.j2", dict(cell=cell, polarity=polarity, vcm=vcm, vdrain=vdrain,
                                                         itail="20u", klu=pair_klu))
    for polarity in "np":
        benches[f"mirror_{polarity}"] = ("prims/mirror_ratio.sp.j2", dict(cell=f"kp_mirror_{polarity}",
                                                                          polarity=polarity, ratio="1:1:4",
                                                                          iref="10u"))
    benches["pnp"] = ("prims/bjt_dvbe.sp.j2", dict(cell="kp_pnp_1_8", ratio="1:8", ie=ie))
    return benches


# On sky130 the pnp runs at 1 uA per emitter, where the model alone sits 1.1 to 1.3% above
# kT/q ln 8 at all three temperature corners; at 2 uA the high-temperature corner reaches
# 1.4%. KLU stays out of the sky130 pairs, whose operating point it leaves to ngspice's
# transient fallback.
SKY130_BENCHES = _reference_benches(n_bias=(0.9, 1.2), p_bias=(0.4, 0.2), ie="1u", pair_klu=False)

# On ihp-sg13g2, at 1.08 to 1.32 V, the nmos pairs sit 0.1 V above their input common
# mode and the pmos pairs 0.1 V below it, as on sky130, and every bench uses KLU: the
# default solver left the extracted pmos mirror 15 uA out of balance at its supply (0.07%
# of ratio error where KLU gives 0.002%). The pnpMPA emitter is 1.4 um2 against 11.56 um2
# on sky130, and its model sits 1.5% over kT/q ln 8 at low current (nf 1.015) and more as
# the current grows: 2.04% at ff_cold with 1 uA, 1.57 to 1.61% over the corners with 0.2 uA.
SG13G2_BENCHES = _reference_benches(n_bias=(0.7, 0.8), p_bias=(0.3, 0.2), ie="0.2u", pair_klu=True)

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
