from kadri.kits.base import Device, Kit, Layers, Rules, UnitShape

NFET_SHAPE = UnitShape(
    bbox_dx=0.0, bbox_dy=0.13, top_above_diff=0.44, right_of_diff=0.0,
    sd_width=0.23, sd_inset=0.03, gate_inset=0.31, gate_min_width=0.29, gate_y0=0.16, gate_y1=0.39,
    sd_extension=0.29)

# The pfet cell carries its own n-well, 0.18 um round the diffusion.
PFET_SHAPE = UnitShape(
    bbox_dx=0.18, bbox_dy=0.31, top_above_diff=0.50, right_of_diff=0.18,
    sd_width=0.23, sd_inset=0.03, gate_inset=0.31, gate_min_width=0.29, gate_y0=0.205, gate_y1=0.435,
    sd_extension=0.29)

KIT = Kit(
    name="sky130",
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
    ),
    layers=Layers(
        ptap="psubdiff", ptap_contact="psubdiffcont",
        ntap="nsubdiff", ntap_contact="nsubdiffcont",
        nwell="nwell", li="locali", mcon="viali",
        met1="metal1", via1="via1", met2="metal2", via2="via2", met3="metal3"),
)
