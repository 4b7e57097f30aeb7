* ring_core as Magic writes it, cut down and written by hand
.subckt ring_core VDD VSS IBIAS CKA OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N
+ OUT4P OUT4N OUT5P OUT5N OUT6P OUT6N RAIL T
X0 OUT1P OUT0P VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 OUT1N OUT0N RAIL VDD sky130_fd_pr__pfet_01v8 ad=0.29355 pd=2.63
+ as=0.29355 ps=2.63 w=1.03 l=0.15
X2 xtrim4_mid T VDD VDD sky130_fd_pr__pfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.5
R0 xtrim4_mid xtrim4_stack 12.5
C0 OUT0P OUT0N 1.2e-15
C1 OUT0P OUT1P 3e-16
C2 OUT0P VDD 1.5f
C3 OUT0P RAIL 2e-16
C4 OUT0P T 1e-16
C5 OUT0P xtrim4_mid 4e-17
C6 OUT0N OUT6P 5e-16
C7 OUT3N OUT3P 0.8f
C8 RAIL T 2.5e-15
C9 T VSS 3e-15
C10 RAIL VDD 10f
C11 OUT5N CKA
+ 6.5e-16
C12 xtrim4_mid VDD 2e-15
.ends ring_core
