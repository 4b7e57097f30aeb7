* ring_core with a negative capacitor
.subckt ring_core VDD VSS OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N
+ OUT4P OUT4N OUT5P OUT5N OUT6P OUT6N RAIL T
C0 OUT0P OUT0N 1.2e-15
C1 OUT0P RAIL -2e-16
.ends ring_core
