from decimal import Decimal

from kawcap.kits import Kit


def hdl21_device(flavour, w, l, units):
    import hdl21 as h
    import ihp_hdl21

    # The kit's models take w and l in metres, so they are written with the u suffix.
    def micro(value):
        return h.prefix.Prefixed(number=Decimal(str(value)), prefix=h.prefix.MICRO)

    devices = {"nmos": ihp_hdl21.primitives.LV_NMOS, "pmos": ihp_hdl21.primitives.LV_PMOS}
    return devices[flavour](ihp_hdl21.IhpMosParams(w=micro(w), l=micro(l), m=units))


KIT = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    pdk="ihp-sg13g2",
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    capacitor="cap_cmim",
    cap_density_ff_um2=1.5,
    vdd_nominal=1.20,
    vdd_min=1.08,
    vdd_max=1.32,
    temp_min=-40.0,
    temp_max=125.0,
    l_min_um=0.13,
    w_min_um=0.15,
    residue_span_mv=12.0,
    model_lib="libs.tech/ngspice/models/cornerMOSlv.lib",
    matching_file="libs.tech/ngspice/models/capacitors_mod_mismatch.lib",
    matching_pattern=r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^\s,]+)",
    grid_um=0.005,
    w_max_um=100.0,  # no layout generator yet, so only a sanity bound
    l_max_um=20.0,
    units_max=256,
    flavours={"nmos": ("n", "sg13_lv_nmos"), "pmos": ("p", "sg13_lv_pmos")},
    hdl21_package="ihp_hdl21",
    hdl21_device=hdl21_device,
)
