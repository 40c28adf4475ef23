from kadri.kits.base import Corner, Device, Kit, Passives
from kadri.kits.spice import Sg13g2Spice

# the locked sign-off corners, compared with the specification's file by a test
CORNERS = (
    Corner("tt", "tt", 1.2, 27),
    Corner("ss_hot", "ss", 1.08, 125, res="wcs", cap="wcs"),
    Corner("ff_cold", "ff", 1.32, -40, res="bcs", cap="bcs"),
    Corner("sf", "sf", 1.2, 27),
    Corner("fs", "fs", 1.2, 27),
)

# The PSP models do not scale with the width of one finger (a 40 um pmos finger
# carries less than a 10 um one), so every device is built of 2 um fingers and
# grows by finger count only. Two fingers carry exactly twice one, by test.
KIT = Kit(
    name="ihp-sg13g2",
    short="sg13g2",
    pdk="ihp-sg13g2",
    magicrc="ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
    lmin=0.13,
    unit_width=2.0,
    devices={
        "sg13_lv_nmos": Device("sg13_lv_nmos", "sg13_lv_nmos", "sg13g2::sg13_lv_nmos", "n", "VSS", None),
        "sg13_lv_pmos": Device("sg13_lv_pmos", "sg13_lv_pmos", "sg13g2::sg13_lv_pmos", "p", "VDD", None),
    },
    layout_built=False,
    vdd_range=(1.08, 1.32),
    corners=CORNERS,
    passives=Passives(cap="cap_cmim", cap_density=1.5, cap_max_side=30.0,
                      res="rppd", res_width=0.5, res_sheet=260.0, cap_high=1.10),
    spice=Sg13g2Spice(),
)
