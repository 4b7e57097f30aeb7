# Hybrid SAR plus ring-VCO capacitance-to-digital converter, one description for every kit.
kits = ["sky130", "sg13g2"]

[sensor]
c_sense_min_pf = 0.0
c_sense_max_pf = 5.5
c_ref_pf = 0.0

[timing]
sample_rate_mhz = 3.0
osr = 3
osr_typo = 3
phi1_ns = 50.0
phi2_ns = 171.0
phi3_ns = 100.0
gaps_ns = 12.0

[sar]
bits = 9
comparator_offset_mv = 10.0  # 3-sigma budget at the comparator input

[resolution]
snr_db = 64.2                # at the OSR, by the 40 nm paper's definition
range_pf = 5.0               # capacitance range of that definition
quantization_share = 0.8     # share of the noise power left to VCO quantization

[vco]
stages = 7
window_offset = 1            # k of the decode window [kW, kW + W)
icm_levels = 3.0             # levels that accrue in phi1 and phi2 at zero residue
margin_levels = 1.0
trim_bits = 6
prediction_error_pct = 15.0

[calibration]
lfsr_stages = 20

[environment]
temp_min_c = -40.0
temp_max_c = 125.0
supply_tolerance_pct = 10.0
bias_tolerance_pct = 10.0
