* ring_core with a line cut short by a bad copy
.subckt ring_core VDD VSS OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N
+ OUT4P OUT4N OUT5P OUT5N OUT6P OUT6N RAIL T
C0 OUT0P OUT0N 1.2e-15
OUT0P RAIL 2e-16
C1 OUT3N OUT3P 0.8f
.ends ring_core
