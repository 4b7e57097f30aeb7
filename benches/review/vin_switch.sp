* closed VIN switch at VCM at ss_cold, 25 mV across as the sizing reads its tables
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.62 vcm=0.8085
vdd vdd 0 {vdd}
vin vin 0 {vcm}
vplate plate 0 {vcm + 25m}
xn plate vdd vin 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xp plate 0 vin vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5

* The same nfet at the tables' 1 um width
vnarrow narrow 0 {vcm + 25m}
xnarrow narrow vdd vin 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

.control
set num_threads=1
option temp=-40
op
let switch_kohm = 25m / -i(vplate) / 1k
let narrow_ua_per_um = -i(vnarrow) * 1e6
let wide_ua_per_um = (-i(vplate) * 1e6) / 4
print switch_kohm narrow_ua_per_um wide_ua_per_um
.endc
.end
