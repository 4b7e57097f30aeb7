* kawcap ring core bench: corner @{corner}
.include @{header}
.include @{netlist}
@{options}

* SUPPLIES AND REFERENCES
vvdd vdd 0 @{vdd}
vvss vss 0 0
ibias ibias 0 @{ibias_ua}u
vvcm vcm 0 @{vcm}
vvin vin 0 @{vcm}

* CONTROLS
* PHI3 rises after the operating point, so the tail turns on while T is held, as in operation.
vphi3 phi3 0 pulse(0 @{vdd} 1 0.2n 0.2n 1 2)
@{trims}

xdut @{ports} ring_core
cka cka 0 5f
ckb ckb 0 5f

* Skew stage 0 so that the ring leaves its metastable operating point at once.
.ic v(out0p)=0 v(out0n)=@{vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
@{runs}
rusage tranpoints traniter
echo ring_done
quit
.endc
.end
