* kawcap input leakage bench: corner @{corner}
.include @{header}
.include @{netlist}
@{options}

* SUPPLIES AND REFERENCES
vvdd vdd 0 @{vdd}
vvss vss 0 0
ibias ibias 0 @{ibias_ua}u
vvcm vcm 0 @{vcm}
vphi3 phi3 0 0
@{trims}

* X NETWORKS
* Node X and its twin: C_X, a coupling capacitor from the drive, and a reset switch to VCM in phi1.
* Only X carries the ring core's input.
.model reset sw vt=0.5 vh=0.1 ron=10 roff=1e15
vreset reset 0 pwl(@{reset_pwl})
vdrive drive 0 pwl(@{drive_pwl})
cx x 0 @{c_x}p
cc x drive @{c_c}p
sx x vcm reset 0 reset
cxt twin 0 @{c_x}p
cct twin drive @{c_c}p
sxt twin vcm reset 0 reset

xdut @{ports} ring_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @{print_step} @{stop_ns}n 0 @{max_step}
wrdata leakage.dat v(x) v(twin)
echo leakage_done
quit
.endc
.end
