* Tail unit written in the style of a Magic extraction: a length that does not parse
.subckt tail_unit VDD VSS T PHI3 TRIM RAIL
X0 VDD PHI3 enb VDD sky130_fd_pr__pfet_01v8 ad=0.1974 pd=1.78 as=0.1974 ps=1.78 w=0.42 l=0.15
X1 RAIL enb mid VDD sky130_fd_pr__pfet_01v8 ad=1.18 pd=8.59 as=1.18 ps=8.59 w=4 l=0.5
X2 mid T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5x
Cw0 T VDD 5.2e-16
.ends tail_unit
