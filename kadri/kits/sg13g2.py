from kadri.kits.base import (Bipolar, Corner, Device, GdsLayers, Kit, Layers, Passives, PassiveShapes, Routing, Rules,
                             UnitShape, WiringCaps)
from kadri.kits.spice import Sg13g2Spice

# Read from the generators' GDS of 2 um fingers at L = 0.13 and 1 um, drawn
# without their own vias (viasrc, viadrn and viagate 0).
NMOS_SHAPE = UnitShape(
    bbox_dx=0.0, bbox_dy=0.18, top_above_diff=0.37, right_of_diff=0.0,
    sd_width=0.26, sd_inset=0.02, gate_inset=0.36, gate_min_width=0.26, gate_y0=0.14, gate_y1=0.30,
    sd_extension=0.34, sd_end=0.07)

# The pmos cell carries its own n-well, 0.31 um round the diffusion.
PMOS_SHAPE = UnitShape(
    bbox_dx=0.31, bbox_dy=0.31, top_above_diff=0.37, right_of_diff=0.31,
    sd_width=0.26, sd_inset=0.02, gate_inset=0.36, gate_min_width=0.26, gate_y0=0.14, gate_y1=0.30,
    sd_extension=0.34, sd_end=0.07)

# Read from the generator's GDS at its default emitter of 2.0 x 0.7 um, drawn
# without its emitter via (vias 0). The unit box is the outer edge of the
# Activ collector ring, which is 0.35 um wide, so abutting units step 5.39 um
# in x and 4.09 um in y. The emitter is kept at 0.7 um because Magic reads a
# pnp from GDS only where its nBuLay is at most 2.28 um wide, and that layer is
# 1.12 um wider than the emitter, so no square emitter is recognised.
# Abutted wells must be one net (NW.b1 and NBL.c ask 1.8 and 3.2 um between
# wells of different nets), so the dummies keep their base on B. The base band
# reaches below the generator's 0.16 um metal ring to hold a via1.
PNP_MPA = Bipolar(
    name="pnpMPA", model="pnpMPA", generator="sg13g2::pnpMPA", polarity="pnp", rail="C",
    pitch=(5.39, 4.09), box=(5.74, 4.44), emitter_area=1.4, emitter_perimeter=5.4,
    emitter_metal=(1.89, 1.94, 3.85, 2.50),
    base_band=(1.43, 1.29, 4.31, 1.59),
    base_ring=(1.43, 1.43, 4.31, 3.01),
    collector_ring=(0.07, 0.07, 5.67, 4.37),
    collector_width=0.21,
    emitter_tracks=(2.22, 2.92, 3.62, 4.32),
    anchor=(1.51, 1.51),
    options={"w": 2.0, "l": 0.7, "vias": 0},
    dummies_on_base=True)

# Read from the generators' GDS for plates of 20 um and rppd of 6 and 10 um.
# The MIM sits between Metal5 (bottom plate, 0.6 um round the MIM) and
# TopMetal1 (top plate, 0.2 um inside it). The resistor is drawn without its
# own via stacks (vias 0) and without the bar of contacts that CntB.h1
# refuses (bar 0); its heads are Metal1 pads 0.46 x 0.29 um.
PASSIVE_SHAPES = PassiveShapes(
    cap_generator="sg13g2::cap_cmim",
    res_generator="sg13g2::rppd",
    cap_bottom=((-1, -0.6), (-1, -0.6), (1, 0.6), (1, 0.6)),
    cap_top=((-1, 0.2), (-1, 0.2), (1, -0.2), (1, -0.2)),
    cap_bottom_tap=((1, 0.0), (-1, -0.6), (1, 0.6), (1, 0.6)),
    res_head=((0, -0.23), (1, 0.095), (0, 0.23), (1, 0.385)),
    res_extent=((0, -0.99), (-1, -1.17), (0, 0.99), (1, 1.17)),
    cap_top_layer="met6",
    cap_bottom_layer="met5",
    res_options={"w": 0.5, "bar": 0, "vias": 0},
    # Magic writes rppd without the EXTBlock that the kit's own PCell draws
    # over the body and both heads, so it is added to the GDS
    res_marks=(((111, 0), ((0, -0.45), (-1, -0.61), (0, 0.45), (1, 0.61))),),
)

# Metal4 wires stay under the 0.39 um above which the wide-line spacing
# applies. A via's Magic area is one 0.19 um cut with 0.01 um round it; the
# pads add the 0.05 um end enclosure and keep Metal2 to Metal5 over their
# 0.144 um2 minimum area. TopVia1 needs 0.62 um of Metal5 and a 1.64 um
# TopMetal1 pad.
ROUTING = Routing(
    metals=("met1", "met2", "met3", "met4", "met5", "met6"),
    vias={"via1": 0.21, "via2": 0.21, "via3": 0.21, "via4": 0.21, "via5": 0.62},
    pads={"met1": (0.31, 0.31), "met2": (0.40, 0.40), "met3": (0.40, 0.40), "met4": (0.40, 0.40),
          "met5": (0.80, 0.80), "met6": (1.64, 1.64)},
    wire=0.38,
)

# The nominal coefficients of the kit's Magic extraction rules (style ngspice).
WIRING_CAPS = WiringCaps(
    area={"met1": 35.015, "met2": 18.180, "met3": 11.994, "met4": 8.948, "met5": 7.136, "met6": 5.649},
    perimeter={"met1": 39.585, "met2": 34.798, "met3": 31.352, "met4": 29.083, "met5": 27.527, "met6": 37.383},
    overlap={("met2", "met1"): 67.225, ("met3", "met1"): 23.122, ("met3", "met2"): 67.225,
             ("met4", "met1"): 13.962, ("met4", "met2"): 23.122, ("met4", "met3"): 67.225,
             ("met5", "met1"): 10.000, ("met5", "met2"): 13.962, ("met5", "met3"): 23.122,
             ("met5", "met4"): 67.225, ("met6", "met1"): 7.304, ("met6", "met2"): 9.214,
             ("met6", "met3"): 12.475, ("met6", "met4"): 19.309, ("met6", "met5"): 42.708},
    sidewall={"met1": (28.735, -0.057), "met2": (40.981, -0.033), "met3": (37.679, -0.045),
              "met4": (49.526, 0.004), "met5": (53.129, 0.021), "met6": (162.172, 0.343)},
)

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
        "sg13_lv_nmos": Device("sg13_lv_nmos", "sg13_lv_nmos", "sg13g2::sg13_lv_nmos", "n", "VSS", NMOS_SHAPE),
        "sg13_lv_pmos": Device("sg13_lv_pmos", "sg13_lv_pmos", "sg13g2::sg13_lv_pmos", "p", "VDD", PMOS_SHAPE),
    },
    # the generators' own via stacks are left out, so our straps land on bare Metal1
    unit_options={"viasrc": 0, "viadrn": 0, "viagate": 0},
    vdd_range=(1.08, 1.32),
    corners=CORNERS,
    passives=Passives(cap="cap_cmim", cap_density=1.5, cap_max_side=30.0,
                      res="rppd", res_width=0.5, res_sheet=260.0, cap_high=1.10),
    spice=Sg13g2Spice(),
    passive_shapes=PASSIVE_SHAPES,
    routing=ROUTING,
    wiring_caps=WIRING_CAPS,
    # Magic draws a via of 0.21 um as one 0.19 um cut with 0.01 um of metal round it;
    # the pads and straps add the 0.05 um end enclosure of V1.c1 and Vn.c1.
    rules=Rules(
        grid=0.005,
        diff_space=0.21,
        met1_space=0.18,
        met2_space=0.21,
        met3_space=0.30,
        via1_size=0.21,
        via1_pad=0.29,
        via2_size=0.21,
        strap_width=0.30,
        track_width=0.50,
        gate_line_width=0.40,
        gate_line_gap=0.25,
        ring_width=0.50,
        ring_cut_width=0.30,
        ring_mcon_width=0.30,
        well_enclosure=0.24,
        # as on sky130; the kit's Magic rules give the substrate 3000 ohm/sq
        ptap_contact_pitch=10.0,
        ntap_contact_pitch=4.0,
    ),
    # IHP has one Activ layer: taps are told from source and drain by their
    # implant against the well, so the tap layer is left empty here.
    gds=GdsLayers(
        diff=(1, 0), tap=None, poly=(5, 0), nwell=(31, 0), nplus=None, pplus=(14, 0),
        bipolar=(32, 0), contact=(6, 0),
        conductors=((8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)),
        vias=((19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)),
        texts=(((8, 25), (8, 2)), ((10, 25), (10, 2)), ((30, 25), (30, 2)), ((50, 25), (50, 2)),
               ((67, 25), (67, 2)), ((126, 25), (126, 2)), ((134, 25), (134, 2))),
        # nBuLay covers only the emitter and base of a pnpMPA, and the outer edge
        # of the collector ring lies 1.31 um beyond it
        bipolar_reach=1.32),
    layers=Layers(
        ptap="psubdiff", ptap_contact="psubdiffcont",
        ntap="nsubdiff", ntap_contact="nsubdiffcont",
        nwell="nwell", li=None, mcon=None,
        met1="metal1", via1="via1", met2="metal2", via2="via2", met3="metal3",
        via3="via3", met4="metal4", via4="via4", met5="metal5", via5="via5", met6="metal6"),
    bipolars={"pnpMPA": PNP_MPA},
    lef_metals=("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"),
    block_layouts=("opamp2s",),
    # the long bias units would make a two-row mirror the widest part of the block
    bias_rows=4,
)
