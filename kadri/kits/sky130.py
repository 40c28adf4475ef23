from kadri.kits.base import (Bipolar, Corner, Device, GdsLayers, Kit, Layers, Passives, PassiveShapes, Routing, Rules,
                             UnitShape)
from kadri.kits.spice import Sky130Spice

NFET_SHAPE = UnitShape(
    bbox_dx=0.0, bbox_dy=0.13, top_above_diff=0.44, right_of_diff=0.0,
    sd_width=0.23, sd_inset=0.03, gate_inset=0.31, gate_min_width=0.29, gate_y0=0.16, gate_y1=0.39,
    sd_extension=0.29)

# The pfet cell carries its own n-well, 0.18 um round the diffusion.
PFET_SHAPE = UnitShape(
    bbox_dx=0.18, bbox_dy=0.31, top_above_diff=0.50, right_of_diff=0.18,
    sd_width=0.23, sd_inset=0.03, gate_inset=0.31, gate_min_width=0.29, gate_y0=0.205, gate_y1=0.435,
    sd_extension=0.29)

# The kit draws this device in one fixed form, copied from its own library
# by the generator. Its collector ring is the substrate tie of the unit.
PNP_3P40 = Bipolar(
    name="pnp_05v5", model="sky130_fd_pr__pnp_05v5_W3p40L3p40",
    generator="sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40", polarity="pnp", rail="C",
    pitch=(6.44, 6.44), box=(6.70, 6.70), emitter_area=11.56,
    emitter_metal=(1.825, 1.825, 4.875, 4.875),
    base_band=(0.945, 0.945, 5.755, 1.305),
    base_ring=(0.945, 0.945, 5.755, 5.755),
    collector_ring=(0.13, 0.13, 6.57, 6.57),
    collector_width=0.495,
    emitter_tracks=(2.35, 3.05, 3.75, 4.45))

# Measured on the generators' GDS for plates of 10, 20 and 29.71 um and a
# 0.35 um resistor of 3.33 um; the tests read them back from a drawn block.
PASSIVE_SHAPES = PassiveShapes(
    cap_generator="sky130::sky130_fd_pr__cap_mim_m3_1",
    res_generator="sky130::sky130_fd_pr__res_high_po_0p35",
    cap_bottom=((-1, -0.93), (-1, -0.2), (1, 0.93), (1, 0.2)),
    cap_top=((-1, -0.535), (-1, 0.195), (1, -0.925), (1, -0.195)),
    cap_bottom_tap=((1, 0.43), (-1, -0.14), (1, 0.91), (1, 0.14)),
    res_head=((0, -0.125), (1, -0.055), (0, 0.125), (1, 2.05)),
    res_extent=((0, -0.95), (-1, -2.855), (0, 0.95), (1, 2.855)),
)

# the op-amp's routes run on met4, which the arrays leave free
ROUTING = Routing(
    metals=("met1", "met2", "met3", "met4"),
    vias={"via1": 0.26, "via2": 0.30, "via3": 0.32},
    pads={"met1": (0.26, 0.32), "met2": (0.32, 0.40), "met3": (0.50, 0.50)},
    wire=0.40,
)

# the locked sign-off corners, compared with the specification's file by a test
CORNERS = (
    Corner("tt", "tt", 1.8, 27),
    Corner("ss_hot", "ss", 1.62, 125, res="high", cap="high"),
    Corner("ff_cold", "ff", 1.98, -40, res="low", cap="low"),
    Corner("sf", "sf", 1.8, 27),
    Corner("fs", "fs", 1.8, 27),
)

KIT = Kit(
    name="sky130",
    short="sky130",
    vdd_range=(1.62, 1.98),
    corners=CORNERS,
    passives=Passives(cap="sky130_fd_pr__cap_mim_m3_1", cap_density=2.0, cap_max_side=30.0,
                      res="sky130_fd_pr__res_high_po", res_width=0.35, res_sheet=325.0, cap_high=1.115),
    passive_shapes=PASSIVE_SHAPES,
    routing=ROUTING,
    spice=Sky130Spice(),
    pdk="sky130A",
    magicrc="sky130A/libs.tech/magic/sky130A.magicrc",
    lmin=0.15,
    unit_width=0.5,
    devices={
        "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8",
                            "sky130::sky130_fd_pr__nfet_01v8", "n", "VSS", NFET_SHAPE),
        "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8",
                            "sky130::sky130_fd_pr__pfet_01v8", "p", "VDD", PFET_SHAPE),
    },
    rules=Rules(
        grid=0.005,
        diff_space=0.27,
        met1_space=0.14,
        met2_space=0.14,
        met3_space=0.3,
        via1_size=0.26,
        via1_pad=0.32,
        via2_size=0.30,
        strap_width=0.30,
        track_width=0.50,
        gate_line_width=0.40,
        gate_line_gap=0.17,
        ring_width=0.50,
        ring_cut_width=0.17,
        ring_mcon_width=0.30,
        well_enclosure=0.18,
        # Between two contact pieces the ring's own diffusion stays under one square
        # of the well it ties (p+ 197 against substrate 4400 ohm/sq, n+ 120 against
        # n-well 950 ohm/sq, from the kit's Magic extraction rules), and every piece
        # is a node of the extracted netlist.
        ptap_contact_pitch=10.0,
        ntap_contact_pitch=4.0,
    ),
    bipolars={"pnp_05v5": PNP_3P40},
    lef_metals=("li1", "met1", "met2", "met3", "met4", "met5"),
    gds=GdsLayers(
        diff=(65, 20), tap=(65, 44), poly=(66, 20), nwell=(64, 20), nplus=(93, 44), pplus=(94, 20),
        bipolar=(82, 44), contact=(66, 44),
        conductors=((67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)),
        vias=((67, 44), (68, 44), (69, 44), (70, 44), (71, 44)),
        texts=(((67, 5), (67, 16)), ((68, 5), (68, 16)), ((69, 5), (69, 16)), ((70, 5), (70, 16)),
               ((71, 5), (71, 16)), ((72, 5), (72, 16))),
        # the pnp collector ring reaches 5 nm past the marker
        bipolar_reach=0.01),
    layers=Layers(
        ptap="psubdiff", ptap_contact="psubdiffcont",
        ntap="nsubdiff", ntap_contact="nsubdiffcont",
        nwell="nwell", li="locali", mcon="viali",
        met1="metal1", via1="via1", met2="metal2", via2="via2", met3="metal3",
        via3="via3", met4="metal4"),
)
