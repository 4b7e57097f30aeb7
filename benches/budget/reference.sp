* kawcap budget reference: an 11-stage inverter ring on SKY130 at tt
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cl y vss 5f
.ends

vdd vdd 0 1.8
x1 n1 n2 vdd 0 inv
x2 n2 n3 vdd 0 inv
x3 n3 n4 vdd 0 inv
x4 n4 n5 vdd 0 inv
x5 n5 n6 vdd 0 inv
x6 n6 n7 vdd 0 inv
x7 n7 n8 vdd 0 inv
x8 n8 n9 vdd 0 inv
x9 n9 n10 vdd 0 inv
x10 n10 n11 vdd 0 inv
x11 n11 n1 vdd 0 inv
.ic v(n1)=0

.control
set num_threads=1
tran 1p 200n 0 5p
rusage tranpoints traniter
echo reference_done
.endc
.end
