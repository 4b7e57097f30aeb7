* kawcap cycle counter bench: corner @{corner}, @{segment}
.include @{header}
.include @{netlist}
@{options}

* SUPPLIES
vvdd vdd 0 @{vdd}
vvss vss 0 0

* CLOCKS
* CKB comes as the restorer drives it, and CKA from an inverter like the restorer's last one, so
* CKB leads CKA as in the ring core.
vckb ckb 0 pulse(@{vdd} 0 @{ck_delay_ns}n @{edge_ns}n @{edge_ns}n @{ck_high_ns}n @{ck_period_ns}n)
@{inverter}
vclk clk 0 pulse(0 @{vdd} @{clk_delay_ns}n @{edge_ns}n @{edge_ns}n @{clk_high_ns}n @{clk_period_ns}n)

xdut @{ports} cycle_counter

* LOADS
* CLKB drives the seven samplers' tails and resets; CA and CB drive a few gates each.
cclkb clkb 0 @{clkb_load_ff}f
@{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @{print_step_ns}n @{stop_ns}n 0 @{max_step_ns}n
wrdata @{segment}.dat @{columns}
rusage tranpoints traniter
echo counter_done
quit
.endc
.end
