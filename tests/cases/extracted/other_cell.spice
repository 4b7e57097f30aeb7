* ring_stage, extracted by Magic
.subckt ring_stage VDD VSS INP INN OUTP OUTN RAIL
C0 OUTP OUTN 1.2e-15
C1 OUTP RAIL 2e-16
.ends ring_stage
