.SUBCKT ring_check
+ VDD VSS T PHI3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RAIL OUT0N OUT0P OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N OUT5P OUT5N OUT6P OUT6N
.ENDS
