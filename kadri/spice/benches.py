import sys
from pathlib import Path

from kadri.spice.render import render

# reference cells of prims_sky130 and the bench that measures each
PRIM_BENCHES = {
    "pair_n": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_n", polarity="n", vcm=0.9, vdrain=1.2,
                                               itail="20u", sense="-")),
    "pair_p": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_p", polarity="p", vcm=0.4, vdrain=0.2,
                                               itail="20u", sense="")),
    "pair_n_lmin": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_n_lmin", polarity="n", vcm=0.9, vdrain=1.2,
                                                    itail="20u", sense="-")),
    "pair_p_lmin_cc": ("prims/pair_offset.sp.j2", dict(cell="kp_pair_p_lmin_cc", polarity="p", vcm=0.4,
                                                       vdrain=0.2, itail="20u", sense="")),
    "mirror_n": ("prims/mirror_ratio.sp.j2", dict(cell="kp_mirror_n", polarity="n", ratio="1:1:4", iref="10u",
                                                  letters="ABC", steps=[("B", 1), ("C", 4)])),
    "mirror_p": ("prims/mirror_ratio.sp.j2", dict(cell="kp_mirror_p", polarity="p", ratio="1:1:4", iref="10u",
                                                  letters="ABC", steps=[("B", 1), ("C", 4)])),
}


def write_prim_benches(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (template, values) in PRIM_BENCHES.items():
        path = folder / f"{name}.sp"
        path.write_text(render(template, **values))
        written.append(path)
    return written


if __name__ == "__main__":
    for path in write_prim_benches(sys.argv[1]):
        print(f"wrote {path}")
