* kawcap phase sampler bench: corner @{corner}, @{segment}
.include @{header}
.include @{netlist}
@{options}

* SUPPLIES
vvdd vdd 0 @{vdd}
vvss vss 0 0

* STIMULUS
* CLKB as the count latches' inverter drives it; INP and INN are a stage's output pair, with the
* swing and slope of the ring at the condition named above.
vclkb clkb 0 pwl(@{clkb})
vinp inp 0 pwl(@{inp})
vinn inn 0 pwl(@{inn})

xdut @{ports} phase_sampler
cq q 0 @{load_ff}f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @{step_ns}n @{stop_ns}n 0 @{max_step_ns}n
wrdata @{segment}.dat v(clkb) v(inp) v(inn) v(q)
echo sampler_done
quit
.endc
.end
