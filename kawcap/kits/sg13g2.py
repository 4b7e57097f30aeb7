from kawcap.kits import Kit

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
)
