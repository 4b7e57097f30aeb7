* kawcap level shifter bench: corner @{corner}
.include @{header}
.include @{netlist}
@{options}

* SUPPLIES AND REFERENCES
vvdd vdd 0 @{vdd}
vvss vss 0 0
ibias ibias 0 @{ibias_ua}u
vvcm vcm 0 @{vcm}

* STIMULUS
* VIN sits at VCM when T is released, steps by +span and -span inside phi3, and is back at VCM
* when PHI3 falls, so that the step of T there is the tail's own.
vvin vin 0 pwl(0 @{vcm} @{up_ns}n @{vcm} @{up_end_ns}n @{vin_high} @{down_ns}n @{vin_high} @{down_end_ns}n @{vin_low}
+ @{back_ns}n @{vin_low} @{back_end_ns}n @{vcm})
vphi3 phi3 0 pwl(0 0 @{rise_ns}n 0 @{rise_end_ns}n @{vdd} @{fall_ns}n @{vdd} @{fall_end_ns}n 0)
@{trims}

xdut @{ports} ring_core
cka cka 0 5f
ckb ckb 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @{print_step} @{stop_ns}n 0 @{max_step}
wrdata shifter.dat v(t) v(ibias) v(phi3)
echo shifter_done
quit
.endc
.end
