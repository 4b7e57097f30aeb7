* ports of a ring core as the netlister writes them, written by hand
.SUBCKT ring_core
+ VDD VSS IBIAS VCM VIN PHI3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CKA CKB OUT0P OUT0N OUT1P OUT1N
+ OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N OUT5P OUT5N OUT6P OUT6N RAIL T
.ENDS
