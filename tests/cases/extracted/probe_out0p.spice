* OUT0P of ring_core_small.spice driven at 1 V, 1 MHz; every other net at ground
.include ring_core_small.spice

* The devices are empty here: only the capacitors are measured
.subckt sky130_fd_pr__nfet_01v8 d g s b ad=0 pd=0 as=0 ps=0 w=0 l=0
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b ad=0 pd=0 as=0 ps=0 w=0 l=0
.ends sky130_fd_pr__pfet_01v8

Xcore 0 0 0 0 probe 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ring_core
Vprobe probe 0 dc 0 ac 1

* Inner nets of the cell, reached by their flattened names
Vmid xcore.xtrim4_mid 0 0
Vstack xcore.xtrim4_stack 0 0

.control
ac lin 1 1meg 1meg
print mag(i(vprobe))
.endc
.end
