* extracted
.subckt ring_stage A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ring_stage
.subckt ring_core VDD VSS OUT0P OUT0N
X0 OUT0P OUT0N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 OUT0P OUT0N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 OUT0P VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 OUT0P VSS 1.2f
C1 OUT0N VSS 0.8f
.ends ring_core
