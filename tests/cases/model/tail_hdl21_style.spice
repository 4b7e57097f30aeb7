* Tail unit written in the style of the Hdl21 netlister: the source on T split in two halves
.SUBCKT tail_unit
+ VDD VSS T PHI3 TRIM RAIL

xmsrc
+ MID T VDD VDD
+ sky130_fd_pr__pfet_01v8
+ w='0.5' l='0.5' nf='1' mult='1' m='2'

xmsw
+ RAIL ENB MID VDD
+ sky130_fd_pr__pfet_01v8
+ w='4' l='0.5' nf='1' mult='1' m='1'

.ENDS
