* kawcap ring check: point @{point}, corner @{corner}, kit @{kit}
@{header}
.include @{netlist}
.temp @{temp}
@{options}

* SUPPLIES
vvdd vdd 0 @{vdd}
vvss vss 0 0

* CONTROLS
vphi3 phi3 0 @{phi3}
vtrim0 trim0 0 @{trim0}
vtrim1 trim1 0 @{trim1}
vtrim2 trim2 0 @{trim2}
vtrim3 trim3 0 @{trim3}
vtrim4 trim4 0 @{trim4}
vtrim5 trim5 0 @{trim5}

* BIAS
ibias vb 0 @{ibias_ua}u
@{replica}
cvb vb 0 10p
vtune t vb @{tune_v}

* RING AND I_CM
iicm vdd rail @{icm_ua}u
xring vdd vss t phi3 trim0 trim1 trim2 trim3 trim4 trim5 rail
+ out0p out0n out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n out6p out6n ring_check

* Skew stage 0 so that the ring leaves its metastable operating point at once,
* and start the rail at its predicted mean to shorten the settling.
.ic v(out0p)=0 v(out0n)=@{vdd} v(rail)=@{rail_start}

.control
set num_threads=1
tran @{print_step} @{stop_time} 0 @{max_step}

* SECOND METHOD
meas tran ring_first when v(out0p)=v(out0n) rise=@{first_rise}
meas tran ring_last when v(out0p)=v(out0n) rise=@{last_rise}
meas tran ring_rail avg v(rail) from=ring_first to=ring_last
let ring_period = (ring_last - ring_first) / @{measured_cycles}
print ring_period ring_rail

* WAVEFORM
let ring_difference = v(out0p) - v(out0n)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ring.dat ring_difference v(rail)
echo ring_done
quit
.endc
.end
