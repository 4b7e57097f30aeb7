* ring_core with no OUT4N and no T among its ports
.subckt ring_core VDD VSS OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N
+ OUT4P OUT5P OUT5N OUT6P OUT6N RAIL
C0 OUT0P OUT0N 1.2e-15
.ends ring_core
