from kawcap.kits import Kit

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
)
