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

[vco]
stages = 7
window_cycles = 1            # k of the decode window [14k, 14k + 14)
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

# Hand sizes of the first cells, in um. The sizing engine replaces them.
[sizes.sky130.ring_stage]
driver_n = {w = 0.42, l = 0.15}
driver_p = {w = 0.84, l = 0.15}
keeper_n = {w = 0.42, l = 1.0}
keeper_p = {w = 0.42, l = 1.0}

[sizes.sky130.tail_unit]
source = {w = 0.5, l = 2.0}
switch = {w = 0.42, l = 0.15}
gate_n = {w = 0.42, l = 0.15}
gate_p = {w = 0.42, l = 0.15}
units = 1
