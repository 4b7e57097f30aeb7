from kawcap.kits import Kit

# LAYOUT RULES
LAYOUT = {
    "name": "sky130A",
    "grid": 0.005,
    "dbu": 0.001,

    # LAYERS
    "layers": {
        "nwell": (64, 20),
        "diff": (65, 20),
        "tap": (65, 44),
        "poly": (66, 20),
        "licon": (66, 44),
        "li": (67, 20),
        "mcon": (67, 44),
        "met1": (68, 20),
        "via1": (68, 44),
        "met2": (69, 20),
        "via2": (69, 44),
        "met3": (70, 20),
        "via3": (70, 44),
        "met4": (71, 20),
        "capm": (89, 44),
        "hvtp": (78, 44),
        "lvtn": (125, 44),
        "nsdm": (93, 44),
        "psdm": (94, 20),
        "npc": (95, 20),
    },
    "labels": {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)},
    "pins": {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)},

    # STACK
    # Cuts from diffusion or poly up to the vertical routing metal, then the via to the horizontal one.
    "contact": "licon",
    "stack": [("li", "mcon")],
    "vertical": "met1",
    "horizontal": "met2",
    "via": "via1",
    "gate_cut": "npc",  # drawn around every poly contact

    # MIM CAPACITOR
    # The bottom plate drops to the horizontal metal through down. The top plate rises through up to
    # strap, and comes back down beside the bottom plate on a piece of plate metal.
    "mim": {
        "plate": "met3", "top": "capm", "up": "via3", "strap": "met4", "down": "via2",
        "plate_space": 1.2,  # capm.2b, bottom plate to any other met3; Magic keeps that 1.34 um from capm
        "down_space": 0.14,  # capm.8 as Magic checks it, capm to via2
    },

    # DEVICES
    "mos": {
        "n": {"implant": "nsdm", "tap_implant": "psdm", "well": None},
        "p": {"implant": "psdm", "tap_implant": "nsdm", "well": "nwell"},
    },
    # Threshold markers over the diffusion of each flavour
    "flavours": {"nmos": [], "pmos": [], "pmos_hvt": ["hvtp"], "nmos_lvt": ["lvtn"], "pmos_lvt": ["lvtn"]},

    # RULES
    "width": {
        "diff": 0.15, "tap": 0.15, "poly": 0.15, "li": 0.17, "met1": 0.14, "met2": 0.14,
        "nwell": 0.84, "nsdm": 0.38, "psdm": 0.38, "npc": 0.27, "hvtp": 0.38,
        "lvtn": 0.38, "met3": 0.3, "met4": 0.3, "capm": 1.0,
    },
    "space": {
        "diff": 0.27, "tap": 0.27, "poly": 0.21, "licon": 0.17, "li": 0.17, "mcon": 0.19,
        "met1": 0.14, "via1": 0.17, "met2": 0.14, "nwell": 1.27, "nsdm": 0.38, "psdm": 0.38, "npc": 0.27,
        "hvtp": 0.38, "lvtn": 0.38, "via2": 0.2, "met3": 0.3, "via3": 0.2, "met4": 0.3, "capm": 0.84,
    },
    "area": {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24},
    "cut": {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2},
    # Enclosure of a cut: (on every side, on two opposite sides)
    "enclosure": {
        "diff.licon": (0.04, 0.06),
        "tap.licon": (0.04, 0.12),
        "poly.licon": (0.05, 0.08),
        "li.licon": (0.0, 0.08),
        "li.mcon": (0.0, 0.0),
        "met1.mcon": (0.03, 0.06),
        "met1.via1": (0.055, 0.085),
        "met2.via1": (0.055, 0.085),
        "met2.via2": (0.04, 0.085),
        "met3.via2": (0.065, 0.065),
        "met3.via3": (0.06, 0.09),
        "met4.via3": (0.065, 0.065),
        "met3.capm": (0.14, 0.14),  # capm.3
        "capm.via3": (0.14, 0.14),  # capm.4
        "npc.licon": (0.1, 0.1),
    },
    # Enclosure of a marked device's diffusion (hvtp.3). Magic also keeps an hvt channel 0.36 um from any
    # other pfet channel, which this enclosure and the diffusion spacing give.
    "marker_enclosure": {"hvtp": 0.18, "lvtn": 0.18},
    # A marker keeps this far from the source and drain of an unmarked pfet beside it (lvtn.3b)
    "marker_clearance": {"lvtn": 0.235},
    "gate": {
        "width_min": 0.42,  # diff.2, as Magic checks it
        "length_min": 0.15,
        "endcap": 0.13,  # poly.8
        "diff_extension": 0.25,  # poly.7
        "contact_space": 0.055,  # licon.11
        "poly_diff_space": 0.075,  # poly.4
        "poly_tap_space": 0.055,  # poly.5
        "contact_diff_space": {"n": 0.19, "p": 0.235},  # licon.14, and licon.9 with psdm.5a
        "cut_contact_space": 0.09,  # licon.4, npc to a diffusion contact
    },
    "implant_enclosure": 0.125,
    "well": {"diff_enclosure": 0.18, "tap_enclosure": 0.18, "diff_space": 0.34},
    # A row keeps every diffusion within tap_reach of its tap, and its devices start at most tap_clearance
    # above the tap, so the widest device it can draw is the difference.
    "tap_reach": 15.0,
    "tap_clearance": 2.0,
    "rail_width": 0.48,
    "tap_width": 0.29,
}


def hdl21_device(flavour, w, l, units):
    import sky130_hdl21

    # The package's own parameters carry the unit count as m, which LVS multiplies by. Generic
    # Hdl21 Mos parameters would arrive as mult, which it does not.
    devices = {"nmos": "NMOS_1p8V_STD", "pmos": "PMOS_1p8V_STD", "pmos_hvt": "PMOS_1p8V_HIGH",
               "nmos_lvt": "NMOS_1p8V_LOW", "pmos_lvt": "PMOS_1p8V_LOW"}
    device = getattr(sky130_hdl21.primitives, devices[flavour])
    return device(sky130_hdl21.MosParams(w=w, l=l, m=units))


KIT = Kit(
    name="sky130",
    signoff_kit="sky130",
    pdk="sky130A",
    nmos="sky130_fd_pr__nfet_01v8",
    pmos="sky130_fd_pr__pfet_01v8",
    capacitor="sky130_fd_pr__cap_mim_m3_1",
    cap_density_ff_um2=2.0,
    vdd_nominal=1.80,
    vdd_min=1.62,
    vdd_max=1.98,
    temp_min=-40.0,
    temp_max=125.0,
    l_min_um=0.15,
    w_min_um=0.42,
    residue_span_mv=16.0,
    model_lib="libs.tech/combined/sky130.lib.spice",
    matching_file="libs.tech/combined/continuous/models_global.spice",
    matching_pattern=r"\bsw_mm_cmim\s*=\s*([^\s;]+)",
    grid_um=0.005,
    w_max_um=LAYOUT["tap_reach"] - LAYOUT["tap_clearance"],
    l_max_um=20.0,
    units_max=256,
    flavours={
        "nmos": ("n", "sky130_fd_pr__nfet_01v8"),
        "pmos": ("p", "sky130_fd_pr__pfet_01v8"),
        "pmos_hvt": ("p", "sky130_fd_pr__pfet_01v8_hvt"),
        "nmos_lvt": ("n", "sky130_fd_pr__nfet_01v8_lvt"),
        "pmos_lvt": ("p", "sky130_fd_pr__pfet_01v8_lvt"),
    },
    # Gates under lvtn are at least 0.35 um long (poly.1b)
    flavour_l_min_um={"nmos_lvt": 0.35, "pmos_lvt": 0.35},
    hdl21_package="sky130_hdl21",
    hdl21_device=hdl21_device,
    layout=LAYOUT,
)
